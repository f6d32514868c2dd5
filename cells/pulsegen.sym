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
L 4 -80 -20 80 -20 {}
L 4 -80 180 80 180 {}
L 4 -80 -20 -80 180 {}
L 4 80 -20 80 180 {}
T {@symname} -60 -45 0 0 0.3 0.3 {}
T {@name} -60 185 0 0 0.2 0.2 {}
T {injection pulse, detector clock, retimed reference} -60 200 0 0 0.1 0.1 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ref dir=in}
L 4 -100 0 -80 0 {}
T {ref} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=w2 dir=in}
L 4 -100 20 -80 20 {}
T {w2} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=w1 dir=in}
L 4 -100 40 -80 40 {}
T {w1} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=w0 dir=in}
L 4 -100 60 -80 60 {}
T {w0} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=trim3 dir=in}
L 4 -100 80 -80 80 {}
T {trim3} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=trim2 dir=in}
L 4 -100 100 -80 100 {}
T {trim2} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=trim1 dir=in}
L 4 -100 120 -80 120 {}
T {trim1} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=trim0 dir=in}
L 4 -100 140 -80 140 {}
T {trim0} -75 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=en dir=in}
L 4 -100 160 -80 160 {}
T {en} -75 154 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=pulse dir=out}
L 4 80 0 100 0 {}
T {pulse} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=smp dir=out}
L 4 80 20 100 20 {}
T {smp} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=rclk dir=out}
L 4 80 40 100 40 {}
T {rclk} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=vdd dir=inout}
L 4 80 60 100 60 {}
T {vdd} 75 54 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=vss dir=inout}
L 4 80 80 100 80 {}
T {vss} 75 74 0 1 0.15 0.15 {}
