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
B 4 -60 -20 60 140 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=clk dir=in}
T {clk} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=sel dir=in}
T {sel} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=inp dir=in}
T {inp} -55 34 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=inn dir=in}
T {inn} -55 54 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=qp dir=in}
T {qp} -55 74 0 0 0.2 0.2 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=qn dir=in}
T {qn} -55 94 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=early_r dir=out}
T {early_r} 55 -6 0 1 0.2 0.2 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=early_f dir=out}
T {early_f} 55 14 0 1 0.2 0.2 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=vdd dir=inout}
T {vdd} 55 34 0 1 0.2 0.2 {}
L 4 60 60 80 60 {}
B 5 77.5 57.5 82.5 62.5 {name=vss dir=inout}
T {vss} 55 54 0 1 0.2 0.2 {}
T {@symname} -50 -40 0 0 0.25 0.25 {}
T {@name} -50 145 0 0 0.2 0.2 {}
T {bang-bang detector, one held decision per reference edge} -60 160 0 0 0.12 0.12 {}
