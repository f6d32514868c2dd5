v {xschem version=3.4.6 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname c=@c nfin=@nfin"
template="name=x1 c=1f nfin=1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 80 80 80 {}
L 4 -80 -20 -80 80 {}
L 4 80 -20 80 80 {}
T {@symname} -60 -45 0 0 0.3 0.3 {}
T {@name c=@c nfin=@nfin} -60 85 0 0 0.2 0.2 {}
T {switched bank capacitor, one binary bit on one ring node} -60 100 0 0 0.1 0.1 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=node dir=inout}
L 4 -100 0 -80 0 {}
T {node} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=en dir=in}
L 4 -100 20 -80 20 {}
T {en} -75 14 0 0 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=vss dir=inout}
L 4 80 40 100 40 {}
T {vss} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=vdd dir=inout}
L 4 80 60 100 60 {}
T {vdd} 75 54 0 1 0.15 0.15 {}
