v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {bankunit: one bit of the coarse band bank on one ring node. The switch sits on the node side, so an off unit
shows the node only the switch's own drain (about 24 aF a fin at 0.3 V with its junction at ss and 125 C,
11 aF without) and the ideal capacitor hangs behind it on x.
When the unit turns off, the pMOS pull-down takes x from wherever the node left it down to about a threshold
within a reference cycle, so the switch (gate at 0) stays off and the off load does not wander (Analysis and
Design of Injection-Locked Building Blocks..., chapter 3.3); the node side needs none, the ring drives it.
Measured at tt, bank 63 -> 64 and back (ring_tuning.measure_settling at 2595816, least capacitor 0.885 fF, 4 ns
windows): the first window runs
2.3e-4 and 4.6e-4 slow (vring dips), the next ones within 9e-6. en is driven at full logic swing (0 / vdd). vdd is only the
pull-down's well (the ring ties it to vring). Parameters: c, the explicit capacitor (the ring adds the
compensation for this cell's fixed 0.15 fF wire load, times wire_scale, so that bits scale exactly), and
nfin, the fins of the switch and of the pull-down (scaled with c, so every bit has the same R*C and every
device capacitance on x scales with the bit: the wire load is the cell's only fixed parasitic).} -600 -360 0 0 0.25 0.25 {}
C {iopin.sym} -600 -160 0 0 {name=p1 lab=node}
C {ipin.sym} -600 -140 0 0 {name=p2 lab=en}
C {iopin.sym} -600 -120 0 0 {name=p3 lab=vss}
C {iopin.sym} -600 -100 0 0 {name=p4 lab=vdd}
C {code_shown.sym} -600 -40 0 0 {name=PARAMS only_toplevel=false value=".param c=1f nfin=1"}
T {switch} -340 -195 0 0 0.3 0.3 {}
C {asap7_nfet.sym} -300 -120 0 0 {name=N1 model=nmos_slvt l=20n nfin=nfin}
T {nfin fins (1 for the least bit). The drain is the off load, 127 fins a node for the whole bank: with 3 fins a unit (381) the top of the range at ss and 125 C, where it binds, was 3.74 GHz against 4.34 (ring_free, bank 0, fine 0). On, R*c is about 5 to 7 ps at ff and -40 C, where the bottom of the range binds (3.8 to 5.1 kOhm, c about 1.3 fF there with the cell's parasitics), a tenth of the stage delay at 2 GHz} -240 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 -150 0 1 {name=l1 lab=node}
C {lab_pin.sym} -320 -120 0 0 {name=l2 lab=en}
C {lab_pin.sym} -280 -90 0 1 {name=l3 lab=x}
C {lab_pin.sym} -280 -120 0 1 {name=l4 lab=vss}
T {pull-down} 60 -195 0 0 0.3 0.3 {}
C {asap7_pfet.sym} 100 -120 0 0 {name=N2 model=pmos_slvt l=20n nfin=nfin}
T {nfin fins, as the switch, so its drain on x scales with the bit; on while en is low, takes x to about |Vtp| within a reference cycle (weakest at ss and -40 C); off (gate at vdd) when the bit is on} 160 -160 0 0 0.15 0.15 {}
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
