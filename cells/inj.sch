v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {inj: the injection device. One nMOS shorts stage 0's differential outputs a and b while the pulse g is high;
its fin count sets the injection strength. First size from the ring's locking-range condition (Analysis and
Design of Injection-Locked Building Blocks..., chapter 2.3.2, eq. 2.79, with N = 4 stages and the pulse train's
component at f_out in stage 0's current); the injection bench's beta(theta) is the final word (datasheet).
slvt and 20 nm: the most conductance for the least capacitance on the ring nodes. No local nets.} -600 -260 0 0 0.25 0.25 {}
C {asap7_nfet.sym} 0 0 0 0 {name=N1 model=nmos_slvt l=20n nfin=96}
T {96 fins: eq. 2.79 asked for 6 (half range 1.2 % at ss, ratio 16: epsilon 0.0126, 5 uA at f_out, 0.2 mA peak); the bench needs 96 for a 2 rad span of beta at 50 ps, and more fins add nothing} 60 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=g}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=b}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {iopin.sym} -200 -80 0 0 {name=p1 lab=a}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=b}
C {ipin.sym} -200 -40 0 0 {name=p3 lab=g}
C {iopin.sym} -200 -20 0 0 {name=p4 lab=vss}
