v {xschem version=3.4.6 file_version=1.2
}
G {}
K {type=nmos
format="@name @pinlist @model l=@l nfin=\{ @nfin \} asej=\{ @nfin *27e-9*34e-9 \} adej=\{ @nfin *27e-9*34e-9 \} psej=\{ @nfin *27e-9+68e-9 \} pdej=\{ @nfin *27e-9+68e-9 \}"
template="name=M1 model=nmos_lvt l=20n nfin=1"
}
V {}
S {}
E {}
L 4 5 -30 5 30 {}
L 4 5 -20 20 -20 {}
L 4 20 -30 20 -20 {}
L 4 5 20 20 20 {}
L 4 20 20 20 30 {}
L 4 -5 -15 -5 15 {}
L 4 -20 0 -5 0 {}
L 4 10 0 20 0 {}
B 5 17.5 -32.5 22.5 -27.5 {name=d dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=g dir=in}
B 5 17.5 27.5 22.5 32.5 {name=s dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=b dir=in}
T {ASAP7 FinFET (nmos): model, fin count and drawn length} -60 -60 0 0 0.1 0.1 {}
T {junctions from nfin: diffusion nfin x 27 nm (fin pitch) wide and 34 nm (contacted gate pitch 54 nm less the 20 nm gate) long at source and drain; area width x length, perimeter width + 2 x length (the gate edge is the model's own); never shared with a neighbour, the larger load} -60 -50 0 0 0.1 0.1 {}
T {@model nfin=@nfin l=@l} 7.5 -18.75 0 0 0.2 0.2 {}
T {@name} 7.5 7.5 0 0 0.2 0.2 {}
