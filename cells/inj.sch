v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {inj: the injection device. One nMOS shorts stage 0's differential outputs a and b while
the pulse g is high; its fin count sets the injection strength (see the datasheet's
injection sizing: first size from the ring's locking-range condition, final word from the
injection bench's beta(theta)).} -200 -200 0 0 0.25 0.25 {}
C {asap7_nfet.sym} 0 0 0 0 {name=M1 model=nmos_lvt l=20n nfin=4}
T {nfin 4: first cut, to be sized on the injection bench} 60 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=g}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=b}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {iopin.sym} -200 -80 0 0 {name=p1 lab=a}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=b}
C {ipin.sym} -200 -40 0 0 {name=p3 lab=g}
C {iopin.sym} -200 -20 0 0 {name=p4 lab=vss}
