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
L 4 -80 60 80 60 {}
L 4 -80 -20 -80 60 {}
L 4 80 -20 80 60 {}
T {@symname} -60 -45 0 0 0.3 0.3 {}
T {@name} -60 65 0 0 0.2 0.2 {}
T {injection device across stage 0's outputs} -60 80 0 0 0.1 0.1 {}
B 5 97.5 -2.5 102.5 2.5 {name=a dir=inout}
L 4 80 0 100 0 {}
T {a} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=b dir=inout}
L 4 80 20 100 20 {}
T {b} 75 14 0 1 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=g dir=in}
L 4 -100 0 -80 0 {}
T {g} -75 -6 0 0 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=vss dir=inout}
L 4 80 40 100 40 {}
T {vss} 75 34 0 1 0.15 0.15 {}
