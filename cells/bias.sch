v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {bias: the ring's supply vring through a pMOS header, lightly starved. The header is no current source: at ss
and 125 C it is in triode with 54 mV across it, so vring follows vdd (0.998 mV a mV) and the ring moves 0.144 % a mV
of supply near 4 GHz at ss (pushing bench). A saturated header needs 100 to 140 mV at 125 C, more than the top of the
range at ss leaves; a regulated ring supply comes later. The header's gate comes from a reference branch of two
stacked diodes across vdd, a pMOS (slvt) and an nMOS (rvt).
Two thresholds leave headroom in 0.665 V with slow devices at -40 C, so the reference keeps its current in the cold and
vring holds: 0.596 V at ss and -40 C against 0.611 V at 125 C (ring_free at 2595816, bank 0, fine 0). A stack of three starved
there (vring 0.50 V, notes/failures/ring-bias-overcompensated.md). With vring held, the ring at about 0.6 V is
faster cold (4.86 GHz at ss and -40 C against 4.34 GHz at 125 C, the same runs), so the top of the range binds at ss
and 125 C and the bottom at ff and -40 C (notes/failures/ring-bottom-ff-cold.md). Header and reference diode are 40 nm long for flicker. en low opens the
reference, pulls the header gate to vdd and, through an inverter, discharges vring to vss, so the ring stops (a pMOS
there left vring at a threshold, where the ring still ran). The 5 pF ideal capacitor holds vring within a reference
cycle (times cap_scale). Local nets g, r and enb carry 0.15 fF wire loads. 8 devices.} -640 -400 0 0 0.25 0.25 {}
C {ipin.sym} -640 -180 0 0 {name=p1 lab=en}
C {iopin.sym} -640 -160 0 0 {name=p2 lab=vdd}
C {opin.sym} -640 -140 0 0 {name=p3 lab=vring}
C {iopin.sym} -640 -120 0 0 {name=p4 lab=vss}
T {reference branch} -340 -215 0 0 0.3 0.3 {}
C {asap7_pfet.sym} -300 -140 0 0 {name=N1 model=pmos_slvt l=40n nfin=2}
T {2 fins, 40 nm: reference diode; the header is 360 of it. Set for vring at ss and 125 C, where the top of the range binds} -240 -180 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 -170 0 1 {name=l1 lab=g}
C {lab_pin.sym} -320 -140 0 0 {name=l2 lab=g}
C {lab_pin.sym} -280 -110 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -280 -140 0 1 {name=l4 lab=vdd}
C {asap7_nfet.sym} -300 -40 0 0 {name=N2 model=nmos_rvt l=40n nfin=16}
T {16 fins rvt, 40 nm: the stack's second threshold, 8 times the pMOS diode so the pMOS sets the header's gate drive. rvt so the current dips a little when cold and the ring's drift from -40 to 125 C stays near 12 % at ss (-40 C binds); with an slvt diode vring held flat and the drift grew} -240 -80 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 -70 0 1 {name=l5 lab=g}
C {lab_pin.sym} -320 -40 0 0 {name=l6 lab=g}
C {lab_pin.sym} -280 -10 0 1 {name=l7 lab=r}
C {lab_pin.sym} -280 -40 0 1 {name=l8 lab=vss}
C {asap7_nfet.sym} -300 160 0 0 {name=N4 model=nmos_slvt l=20n nfin=16}
T {16 fins: enable switch, 6.7 mV across it when on at ff and 125 C, where the reference current is largest (op, 0.5 kOhm load)} -240 120 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 130 0 1 {name=l13 lab=r}
C {lab_pin.sym} -320 160 0 0 {name=l14 lab=en}
C {lab_pin.sym} -280 190 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -280 160 0 1 {name=l16 lab=vss}
T {header and switches} 60 -215 0 0 0.3 0.3 {}
C {asap7_pfet.sym} 100 -140 0 0 {name=N5 model=pmos_slvt l=40n nfin=720}
T {720 fins, 40 nm, in triode: 1.17 mA with 54 mV across it at ss and 125 C, where the top of the range binds (vring 0.611 V, ring_free, bank 0); long and wide for flicker} 160 -180 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 -170 0 1 {name=l17 lab=vring}
C {lab_pin.sym} 80 -140 0 0 {name=l18 lab=g}
C {lab_pin.sym} 120 -110 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 120 -140 0 1 {name=l20 lab=vdd}
C {asap7_pfet.sym} 100 -40 0 0 {name=N6 model=pmos_slvt l=20n nfin=1}
T {1 fin: en low pulls the header gate to vdd, a static level; weakest at ss and -40 C} 160 -80 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 -70 0 1 {name=l21 lab=g}
C {lab_pin.sym} 80 -40 0 0 {name=l22 lab=en}
C {lab_pin.sym} 120 -10 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 120 -40 0 1 {name=l24 lab=vdd}
C {asap7_pfet.sym} 100 60 0 0 {name=N7 model=pmos_slvt l=20n nfin=1}
T {1 fin: inverter for enb (vdd supply), a static gate; weakest at ss and -40 C} 160 20 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 30 0 1 {name=l25 lab=enb}
C {lab_pin.sym} 80 60 0 0 {name=l26 lab=en}
C {lab_pin.sym} 120 90 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 120 60 0 1 {name=l28 lab=vdd}
C {asap7_nfet.sym} 100 160 0 0 {name=N8 model=nmos_slvt l=20n nfin=1}
T {1 fin: the inverter's pull-down, a static gate; weakest at ss and -40 C} 160 120 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 130 0 1 {name=l37 lab=enb}
C {lab_pin.sym} 80 160 0 0 {name=l38 lab=en}
C {lab_pin.sym} 120 190 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 120 160 0 1 {name=l40 lab=vss}
C {asap7_nfet.sym} 300 60 0 0 {name=N9 model=nmos_slvt l=20n nfin=16}
T {16 fins: en low discharges vring (5 pF) to vss within a reference cycle, so the ring stops; weakest at ss and -40 C; off while en is high} 360 20 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 30 0 1 {name=l41 lab=vring}
C {lab_pin.sym} 280 60 0 0 {name=l42 lab=enb}
C {lab_pin.sym} 320 90 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 320 60 0 1 {name=l44 lab=vss}
T {decoupling and wire loads} 60 145 0 0 0.3 0.3 {}
C {capa.sym} 600 220 0 0 {name=C5 m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 600 190 0 0 {name=l45 lab=enb}
C {lab_pin.sym} 600 250 0 0 {name=l46 lab=vss}
C {capa.sym} 100 220 0 0 {name=C1 m=1 value=\{5p*cap_scale\}}
T {5 pF ideal: vring moves under 10 mV over a code step} 160 200 0 0 0.15 0.15 {}
C {lab_pin.sym} 100 190 0 0 {name=l29 lab=vring}
C {lab_pin.sym} 100 250 0 0 {name=l30 lab=vss}
C {capa.sym} 300 220 0 0 {name=C2 m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 300 190 0 0 {name=l31 lab=g}
C {lab_pin.sym} 300 250 0 0 {name=l32 lab=vss}
C {capa.sym} 500 220 0 0 {name=C4 m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 500 190 0 0 {name=l35 lab=r}
C {lab_pin.sym} 500 250 0 0 {name=l36 lab=vss}
T {0.15 fF wire loads on g, r, enb} 300 270 0 0 0.15 0.15 {}
