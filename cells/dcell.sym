v {xschem version=3.4.6 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 -80 60 80 60 {}
L 4 -80 -40 -80 60 {}
L 4 80 -40 80 60 {}
T {@symname} -60 -65 0 0 0.3 0.3 {}
T {@name} -60 65 0 0 0.2 0.2 {}
T {ring delay cell: inverter pair and cross-coupled latch} -60 80 0 0 0.1 0.1 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inp dir=in}
L 4 -100 -20 -80 -20 {}
T {inp} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=inn dir=in}
L 4 -100 0 -80 0 {}
T {inn} -75 -6 0 0 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=out}
L 4 80 -20 100 -20 {}
T {outp} 75 -26 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=outn dir=out}
L 4 80 0 100 0 {}
T {outn} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=vdd dir=inout}
L 4 80 20 100 20 {}
T {vdd} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=vss dir=inout}
L 4 80 40 100 40 {}
T {vss} 75 34 0 1 0.15 0.15 {}
