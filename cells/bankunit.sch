v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {bankunit: one bit of the coarse band bank on one ring node. The switch sits on the node side, so an off unit
shows the node only the switch's own drain (about 11 aF a fin) and the ideal capacitor hangs behind it on x.
When the unit turns off, the pMOS pull-down takes x from wherever the node left it down to about a threshold
within a reference cycle, so the switch (gate at 0) stays off and the off load does not wander (Analysis and
Design of Injection-Locked Building Blocks..., chapter 3.3); the node side needs none, the ring drives it.
Measured at tt, bank 63 -> 64: the first 4 ns run 8.5e-4 slow on average (vring dips), the next 4 ns within 1.5e-5. en is driven at full logic swing (0 / vdd). vdd is only the
pull-down's well (the ring ties it to vring). Parameters: c, the explicit capacitor (the ring adds the
compensation for this cell's fixed 0.15 fF wire load and pull-down drain so that bits scale exactly), and
nfin, the switch fins (scaled with c so that every bit has the same R*C).} -600 -360 0 0 0.25 0.25 {}
C {iopin.sym} -600 -160 0 0 {name=p1 lab=node}
C {ipin.sym} -600 -140 0 0 {name=p2 lab=en}
C {iopin.sym} -600 -120 0 0 {name=p3 lab=vss}
C {iopin.sym} -600 -100 0 0 {name=p4 lab=vdd}
C {code_shown.sym} -600 -40 0 0 {name=PARAMS only_toplevel=false value=".param c=1f nfin=1"}
T {switch} -340 -195 0 0 0.3 0.3 {}
C {asap7_nfet.sym} -300 -120 0 0 {name=N1 model=nmos_slvt l=20n nfin=nfin}
T {nfin fins (3 for the least bit): on-resistance times c about 5 ps, so the bit acts at the ring's edges; the drain is the off load} -240 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 -150 0 1 {name=l1 lab=node}
C {lab_pin.sym} -320 -120 0 0 {name=l2 lab=en}
C {lab_pin.sym} -280 -90 0 1 {name=l3 lab=x}
C {lab_pin.sym} -280 -120 0 1 {name=l4 lab=vss}
T {pull-down} 60 -195 0 0 0.3 0.3 {}
C {asap7_pfet.sym} 100 -120 0 0 {name=N2 model=pmos_slvt l=20n nfin=nfin}
T {1 fin: on while en is low; takes x to about |Vtp| within a reference cycle; off (gate at vdd) when the bit is on} 160 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 -150 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 80 -120 0 0 {name=l6 lab=en}
C {lab_pin.sym} 120 -90 0 1 {name=l7 lab=x}
C {lab_pin.sym} 120 -120 0 1 {name=l8 lab=vdd}
T {bank capacitor and wire load on x} -340 45 0 0 0.3 0.3 {}
C {capa.sym} -300 120 0 0 {name=C1 m=1 value=\{c*cap_scale\}}
T {c: ideal, times cap_scale (the corners spread it +-10 %)} -240 100 0 0 0.15 0.15 {}
C {lab_pin.sym} -300 90 0 0 {name=l9 lab=x}
C {lab_pin.sym} -300 150 0 0 {name=l10 lab=vss}
C {capa.sym} 100 120 0 0 {name=C2 m=1 value=\{0.15f*cap_scale*wire_scale\}}
T {0.15 fF wire load on the local net x} 160 100 0 0 0.15 0.15 {}
C {lab_pin.sym} 100 90 0 0 {name=l11 lab=x}
C {lab_pin.sym} 100 150 0 0 {name=l12 lab=vss}
