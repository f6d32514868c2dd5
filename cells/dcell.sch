v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {dcell: one stage of the four-stage pseudo-differential ring. The inverter from inp drives outn and the
inverter from inn drives outp, so the stage is non-inverting differentially; a cross-coupled inverter latch
between outp and outn keeps the two outputs complementary (Analysis and Design of Injection-Locked Building
Blocks..., chapters 2.3.1 and 4.3). vdd is the ring supply vring from the bias header. slvt throughout: at the
0.6 V ring supply it gives the most drive per fin of load, and the ring's corner spread was no wider than with lvt.
No local nets: every net of this cell leaves it.} -600 -340 0 0 0.25 0.25 {}
C {ipin.sym} -600 -160 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -140 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -120 0 0 {name=p3 lab=outp}
C {opin.sym} -600 -100 0 0 {name=p4 lab=outn}
C {iopin.sym} -600 -80 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 -60 0 0 {name=p6 lab=vss}
T {drive inverter inp -> outn} -340 -195 0 0 0.3 0.3 {}
C {asap7_pfet.sym} -300 -120 0 0 {name=N1 model=pmos_slvt l=20n nfin=28}
T {28 fins, equal to the nMOS (chapter 4.3): with the bank's and fine load's off loads it sets the top of the range at ss and 125 C, where it binds, to 4.28 GHz in the whole deck (range deck at b193c4d)} -240 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 -150 0 1 {name=l1 lab=outn}
C {lab_pin.sym} -320 -120 0 0 {name=l2 lab=inp}
C {lab_pin.sym} -280 -90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -280 -120 0 1 {name=l4 lab=vdd}
C {asap7_nfet.sym} -300 -20 0 0 {name=N2 model=nmos_slvt l=20n nfin=28}
T {28 fins: carries the stage current that the bias sets (1.75 and 1.70 mA for the ring and its header at tt, -40 and 125 C, every unit off: range bench at f6ea3fe); as N1 for the top of the range at ss and 125 C} -240 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 -50 0 1 {name=l5 lab=outn}
C {lab_pin.sym} -320 -20 0 0 {name=l6 lab=inp}
C {lab_pin.sym} -280 10 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -280 -20 0 1 {name=l8 lab=vss}
T {drive inverter inn -> outp} 60 -195 0 0 0.3 0.3 {}
C {asap7_pfet.sym} 100 -120 0 0 {name=N3 model=pmos_slvt l=20n nfin=28}
T {28 fins, as N1: the two halves are identical} 160 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 -150 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 80 -120 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 120 -90 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 120 -120 0 1 {name=l12 lab=vdd}
C {asap7_nfet.sym} 100 -20 0 0 {name=N4 model=nmos_slvt l=20n nfin=28}
T {28 fins, as N2} 160 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 -50 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 80 -20 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 120 10 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 120 -20 0 1 {name=l16 lab=vss}
T {latch inverter outp -> outn} -340 105 0 0 0.3 0.3 {}
C {asap7_pfet.sym} -300 180 0 0 {name=N5 model=pmos_slvt l=20n nfin=19}
T {19 fins, 0.68 of the drive: at 0.5 the ring can rest in a latched common-mode state (notes: ring-common-mode-latch); stronger slows it} -240 140 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 150 0 1 {name=l17 lab=outn}
C {lab_pin.sym} -320 180 0 0 {name=l18 lab=outp}
C {lab_pin.sym} -280 210 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} -280 180 0 1 {name=l20 lab=vdd}
C {asap7_nfet.sym} -300 280 0 0 {name=N6 model=nmos_slvt l=20n nfin=19}
T {19 fins, equal to the latch pMOS} -240 240 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 250 0 1 {name=l21 lab=outn}
C {lab_pin.sym} -320 280 0 0 {name=l22 lab=outp}
C {lab_pin.sym} -280 310 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -280 280 0 1 {name=l24 lab=vss}
T {latch inverter outn -> outp} 60 105 0 0 0.3 0.3 {}
C {asap7_pfet.sym} 100 180 0 0 {name=N7 model=pmos_slvt l=20n nfin=19}
T {19 fins, as N5} 160 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 150 0 1 {name=l25 lab=outp}
C {lab_pin.sym} 80 180 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 120 210 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 120 180 0 1 {name=l28 lab=vdd}
C {asap7_nfet.sym} 100 280 0 0 {name=N8 model=nmos_slvt l=20n nfin=19}
T {19 fins, as N6} 160 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 250 0 1 {name=l29 lab=outp}
C {lab_pin.sym} 80 280 0 0 {name=l30 lab=outn}
C {lab_pin.sym} 120 310 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 120 280 0 1 {name=l32 lab=vss}
