v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {pulsegen: the injection pulse, the detector's sampling clock and the retimed reference, all from ref's rising edge.
pulse = ref AND NOT(ref delayed by the w line), gated by en in the output NOR: 20 to 90 ps at tt in 8 steps of w[2:0].
The w line is one inverter (N5/N6) whose pMOS charges wline plus the switched caps; wline rises, so nMOS switches pass it
over the whole swing and the delay is linear in the code.
smp = NOR(pulse, ref_late_b) rises with the pulse's own trailing edge as seen at the injection gate (ref_late_b is low by then,
so the trailing edge alone sets it), plus a trim of 16 steps of about 2 ps on smp_ramp; smp falls with ref's falling edge,
so the detector gets a 2 ns reset and a 2 ns evaluate phase. With en low the pulse is held low and smp keeps running from
ref_late_b alone (about 15 ps earlier at tt): the detector keeps clocking, so its first decision after enable is an ordinary one.
rclk = ref through a fixed copy of the w line at more than its widest setting: it rises just after the widest pulse ends,
at every corner, and runs whether or not en is high. w and trim are static levels; en should change outside the pulse
(from the register clocked by rclk).} -600 -420 0 0 0.25 0.25 {}
C {ipin.sym} -600 -160 0 0 {name=p1 lab=ref}
C {ipin.sym} -600 -140 0 0 {name=p2 lab=w2}
C {ipin.sym} -600 -120 0 0 {name=p3 lab=w1}
C {ipin.sym} -600 -100 0 0 {name=p4 lab=w0}
C {ipin.sym} -600 -80 0 0 {name=p5 lab=trim3}
C {ipin.sym} -600 -60 0 0 {name=p6 lab=trim2}
C {ipin.sym} -600 -40 0 0 {name=p7 lab=trim1}
C {ipin.sym} -600 -20 0 0 {name=p8 lab=trim0}
C {ipin.sym} -600 0 0 0 {name=p9 lab=en}
C {opin.sym} -600 20 0 0 {name=p10 lab=pulse}
C {opin.sym} -600 40 0 0 {name=p11 lab=smp}
C {opin.sym} -600 60 0 0 {name=p12 lab=rclk}
C {iopin.sym} -600 80 0 0 {name=p13 lab=vdd}
C {iopin.sym} -600 100 0 0 {name=p14 lab=vss}
T {en inverter} -320 -195 0 0 0.3 0.3 {}
T {w line: ref_b, then wline charged by N5 into the switched steps, squared by N10/N11} -320 -45 0 0 0.3 0.3 {}
T {NAND: pulse_b low from ref's rise until ref_late_b falls} -320 405 0 0 0.3 0.3 {}
T {output NOR, gated by en: pulse} -320 555 0 0 0.3 0.3 {}
T {smp: NOR(pulse, ref_late_b) onto the trimmed smp_ramp, then two inverters} -320 705 0 0 0.3 0.3 {}
T {rclk: a fixed copy of the w line, longer than its widest setting} -320 1155 0 0 0.3 0.3 {}
T {capacitors: w steps, wline base, trim steps, rclk ramp} -320 1455 0 0 0.3 0.3 {}
T {local wire, 0.15 fF on each net} -320 1905 0 0 0.3 0.3 {}
C {asap7_pfet.sym} -300 -120 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
T {minimum: en is static} -240 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 -150 0 1 {name=l1 lab=en_b}
C {lab_pin.sym} -320 -120 0 0 {name=l2 lab=en}
C {lab_pin.sym} -280 -90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -280 -120 0 1 {name=l4 lab=vdd}
C {asap7_nfet.sym} 120 -120 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
T {minimum: en is static} 180 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 -150 0 1 {name=l5 lab=en_b}
C {lab_pin.sym} 100 -120 0 0 {name=l6 lab=en}
C {lab_pin.sym} 140 -90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 140 -120 0 1 {name=l8 lab=vss}
C {asap7_pfet.sym} -300 30 0 0 {name=N3 model=pmos_lvt l=20n nfin=2}
T {2 fins: light load on ref; drives the w line and the rclk line} -240 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 0 0 1 {name=l9 lab=ref_b}
C {lab_pin.sym} -320 30 0 0 {name=l10 lab=ref}
C {lab_pin.sym} -280 60 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} -280 30 0 1 {name=l12 lab=vdd}
C {asap7_nfet.sym} 120 30 0 0 {name=N4 model=nmos_lvt l=20n nfin=2}
T {2 fins: ref_b falls fast into N5 and N32} 180 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 0 0 1 {name=l13 lab=ref_b}
C {lab_pin.sym} 100 30 0 0 {name=l14 lab=ref}
C {lab_pin.sym} 140 60 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 140 30 0 1 {name=l16 lab=vss}
C {asap7_pfet.sym} 540 30 0 0 {name=N5 model=pmos_lvt l=20n nfin=3}
T {3 fins: its current into wline sets the step, 2.54 fF per 10 ps at tt} 600 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 0 0 1 {name=l17 lab=wline}
C {lab_pin.sym} 520 30 0 0 {name=l18 lab=ref_b}
C {lab_pin.sym} 560 60 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 560 30 0 1 {name=l20 lab=vdd}
C {asap7_nfet.sym} 960 30 0 0 {name=N6 model=nmos_lvt l=20n nfin=1}
T {minimum: resets wline while ref is low, not timed} 1020 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 0 0 1 {name=l21 lab=wline}
C {lab_pin.sym} 940 30 0 0 {name=l22 lab=ref_b}
C {lab_pin.sym} 980 60 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 980 30 0 1 {name=l24 lab=vss}
C {asap7_nfet.sym} -300 180 0 0 {name=N7 model=nmos_slvt l=20n nfin=4}
T {4/8/16 fins with 1/2/4 units: same switch RC in every bit, and short against the ramp, so the steps stay equal; slvt conducts over the whole rise} -240 140 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 150 0 1 {name=l25 lab=wline}
C {lab_pin.sym} -320 180 0 0 {name=l26 lab=w0}
C {lab_pin.sym} -280 210 0 1 {name=l27 lab=wcap0}
C {lab_pin.sym} -280 180 0 1 {name=l28 lab=vss}
C {asap7_nfet.sym} 120 180 0 0 {name=N8 model=nmos_slvt l=20n nfin=8}
T {8 fins for 2 units} 180 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 150 0 1 {name=l29 lab=wline}
C {lab_pin.sym} 100 180 0 0 {name=l30 lab=w1}
C {lab_pin.sym} 140 210 0 1 {name=l31 lab=wcap1}
C {lab_pin.sym} 140 180 0 1 {name=l32 lab=vss}
C {asap7_nfet.sym} 540 180 0 0 {name=N9 model=nmos_slvt l=20n nfin=16}
T {16 fins for 4 units} 600 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 150 0 1 {name=l33 lab=wline}
C {lab_pin.sym} 520 180 0 0 {name=l34 lab=w2}
C {lab_pin.sym} 560 210 0 1 {name=l35 lab=wcap2}
C {lab_pin.sym} 560 180 0 1 {name=l36 lab=vss}
C {asap7_pfet.sym} 960 180 0 0 {name=N10 model=pmos_lvt l=20n nfin=4}
T {4 fins: squares the wline ramp; drives the NAND and the smp NOR (17 fins of gate)} 1020 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 150 0 1 {name=l37 lab=ref_late_b}
C {lab_pin.sym} 940 180 0 0 {name=l38 lab=wline}
C {lab_pin.sym} 980 210 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 980 180 0 1 {name=l40 lab=vdd}
C {asap7_nfet.sym} -300 330 0 0 {name=N11 model=nmos_lvt l=20n nfin=4}
T {4 fins: the falling ref_late_b ends the pulse} -240 290 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 300 0 1 {name=l41 lab=ref_late_b}
C {lab_pin.sym} -320 330 0 0 {name=l42 lab=wline}
C {lab_pin.sym} -280 360 0 1 {name=l43 lab=vss}
C {lab_pin.sym} -280 330 0 1 {name=l44 lab=vss}
C {asap7_pfet.sym} -300 480 0 0 {name=N12 model=pmos_lvt l=20n nfin=4}
T {4 fins: NAND pull-up, as N13} -240 440 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 450 0 1 {name=l45 lab=pulse_b}
C {lab_pin.sym} -320 480 0 0 {name=l46 lab=ref}
C {lab_pin.sym} -280 510 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} -280 480 0 1 {name=l48 lab=vdd}
C {asap7_pfet.sym} 120 480 0 0 {name=N13 model=pmos_lvt l=20n nfin=4}
T {4 fins: pulls pulse_b up at the trailing edge, into the 12+6 fins of the driver} 180 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 450 0 1 {name=l49 lab=pulse_b}
C {lab_pin.sym} 100 480 0 0 {name=l50 lab=ref_late_b}
C {lab_pin.sym} 140 510 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 140 480 0 1 {name=l52 lab=vdd}
C {asap7_nfet.sym} 540 480 0 0 {name=N14 model=nmos_lvt l=20n nfin=6}
T {6 fins, ref on top of the stack: the leading edge starts from a charged nand_mid} 600 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 450 0 1 {name=l53 lab=pulse_b}
C {lab_pin.sym} 520 480 0 0 {name=l54 lab=ref}
C {lab_pin.sym} 560 510 0 1 {name=l55 lab=nand_mid}
C {lab_pin.sym} 560 480 0 1 {name=l56 lab=vss}
C {asap7_nfet.sym} 960 480 0 0 {name=N15 model=nmos_lvt l=20n nfin=6}
T {6 fins: stack of two, as N14} 1020 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 450 0 1 {name=l57 lab=nand_mid}
C {lab_pin.sym} 940 480 0 0 {name=l58 lab=ref_late_b}
C {lab_pin.sym} 980 510 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 980 480 0 1 {name=l60 lab=vss}
C {asap7_pfet.sym} -300 630 0 0 {name=N16 model=pmos_lvt l=20n nfin=12}
T {12 fins: en gate of the output NOR, on the supply side (static)} -240 590 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 600 0 1 {name=l61 lab=drv_mid}
C {lab_pin.sym} -320 630 0 0 {name=l62 lab=en_b}
C {lab_pin.sym} -280 660 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} -280 630 0 1 {name=l64 lab=vdd}
C {asap7_pfet.sym} 120 630 0 0 {name=N17 model=pmos_lvt l=20n nfin=12}
T {12 fins in a stack of two: lifts the 20-fin injection gate plus wire (about 2.5 fF) to vdd within a 20 ps pulse} 180 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 600 0 1 {name=l65 lab=pulse}
C {lab_pin.sym} 100 630 0 0 {name=l66 lab=pulse_b}
C {lab_pin.sym} 140 660 0 1 {name=l67 lab=drv_mid}
C {lab_pin.sym} 140 630 0 1 {name=l68 lab=vdd}
C {asap7_nfet.sym} 540 630 0 0 {name=N18 model=nmos_lvt l=20n nfin=6}
T {6 fins: the trailing edge, about 5 ps 50 % to 10 %} 600 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 600 0 1 {name=l69 lab=pulse}
C {lab_pin.sym} 520 630 0 0 {name=l70 lab=pulse_b}
C {lab_pin.sym} 560 660 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 560 630 0 1 {name=l72 lab=vss}
C {asap7_nfet.sym} 960 630 0 0 {name=N19 model=nmos_lvt l=20n nfin=4}
T {4 fins: holds pulse low while en is low, against pulse_b's edges coupled through N17/N18 (under 25 mV)} 1020 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 600 0 1 {name=l73 lab=pulse}
C {lab_pin.sym} 940 630 0 0 {name=l74 lab=en_b}
C {lab_pin.sym} 980 660 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 980 630 0 1 {name=l76 lab=vss}
C {asap7_pfet.sym} -300 780 0 0 {name=N20 model=pmos_lvt l=20n nfin=6}
T {6 fins: supply side of the smp NOR, already on when the pulse ends} -240 740 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 750 0 1 {name=l77 lab=smp_mid}
C {lab_pin.sym} -320 780 0 0 {name=l78 lab=ref_late_b}
C {lab_pin.sym} -280 810 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} -280 780 0 1 {name=l80 lab=vdd}
C {asap7_pfet.sym} 120 780 0 0 {name=N21 model=pmos_lvt l=20n nfin=6}
T {6 fins: the pulse's own falling edge lifts smp_ramp; its current sets the trim step, 0.45 fF per 2 ps} 180 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 750 0 1 {name=l81 lab=smp_ramp}
C {lab_pin.sym} 100 780 0 0 {name=l82 lab=pulse}
C {lab_pin.sym} 140 810 0 1 {name=l83 lab=smp_mid}
C {lab_pin.sym} 140 780 0 1 {name=l84 lab=vdd}
C {asap7_nfet.sym} 540 780 0 0 {name=N22 model=nmos_lvt l=20n nfin=1}
T {minimum: resets smp_ramp after ref falls} 600 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 750 0 1 {name=l85 lab=smp_ramp}
C {lab_pin.sym} 520 780 0 0 {name=l86 lab=ref_late_b}
C {lab_pin.sym} 560 810 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 560 780 0 1 {name=l88 lab=vss}
C {asap7_nfet.sym} 960 780 0 0 {name=N23 model=nmos_lvt l=20n nfin=1}
T {minimum: small load on pulse} 1020 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 750 0 1 {name=l89 lab=smp_ramp}
C {lab_pin.sym} 940 780 0 0 {name=l90 lab=pulse}
C {lab_pin.sym} 980 810 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 980 780 0 1 {name=l92 lab=vss}
C {asap7_nfet.sym} -300 930 0 0 {name=N24 model=nmos_slvt l=20n nfin=1}
T {1/2/4/8 fins with 1/2/4/8 units, equal switch RC; slvt} -240 890 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 900 0 1 {name=l93 lab=smp_ramp}
C {lab_pin.sym} -320 930 0 0 {name=l94 lab=trim0}
C {lab_pin.sym} -280 960 0 1 {name=l95 lab=tcap0}
C {lab_pin.sym} -280 930 0 1 {name=l96 lab=vss}
C {asap7_nfet.sym} 120 930 0 0 {name=N25 model=nmos_slvt l=20n nfin=2}
T {2 fins for 2 units} 180 890 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 900 0 1 {name=l97 lab=smp_ramp}
C {lab_pin.sym} 100 930 0 0 {name=l98 lab=trim1}
C {lab_pin.sym} 140 960 0 1 {name=l99 lab=tcap1}
C {lab_pin.sym} 140 930 0 1 {name=l100 lab=vss}
C {asap7_nfet.sym} 540 930 0 0 {name=N26 model=nmos_slvt l=20n nfin=4}
T {4 fins for 4 units} 600 890 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 900 0 1 {name=l101 lab=smp_ramp}
C {lab_pin.sym} 520 930 0 0 {name=l102 lab=trim2}
C {lab_pin.sym} 560 960 0 1 {name=l103 lab=tcap2}
C {lab_pin.sym} 560 930 0 1 {name=l104 lab=vss}
C {asap7_nfet.sym} 960 930 0 0 {name=N27 model=nmos_slvt l=20n nfin=8}
T {8 fins for 8 units} 1020 890 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 900 0 1 {name=l105 lab=smp_ramp}
C {lab_pin.sym} 940 930 0 0 {name=l106 lab=trim3}
C {lab_pin.sym} 980 960 0 1 {name=l107 lab=tcap3}
C {lab_pin.sym} 980 930 0 1 {name=l108 lab=vss}
C {asap7_pfet.sym} -300 1080 0 0 {name=N28 model=pmos_lvt l=20n nfin=2}
T {2 fins: squares smp_ramp} -240 1040 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 1050 0 1 {name=l109 lab=smp_b}
C {lab_pin.sym} -320 1080 0 0 {name=l110 lab=smp_ramp}
C {lab_pin.sym} -280 1110 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} -280 1080 0 1 {name=l112 lab=vdd}
C {asap7_nfet.sym} 120 1080 0 0 {name=N29 model=nmos_lvt l=20n nfin=2}
T {2 fins, as N28} 180 1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 1050 0 1 {name=l113 lab=smp_b}
C {lab_pin.sym} 100 1080 0 0 {name=l114 lab=smp_ramp}
C {lab_pin.sym} 140 1110 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 140 1080 0 1 {name=l116 lab=vss}
C {asap7_pfet.sym} 540 1080 0 0 {name=N30 model=pmos_lvt l=20n nfin=6}
T {6 fins: a sharp rising edge into the StrongARM clock (2 fF plus 1 fF wire)} 600 1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 1050 0 1 {name=l117 lab=smp}
C {lab_pin.sym} 520 1080 0 0 {name=l118 lab=smp_b}
C {lab_pin.sym} 560 1110 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 560 1080 0 1 {name=l120 lab=vdd}
C {asap7_nfet.sym} 960 1080 0 0 {name=N31 model=nmos_lvt l=20n nfin=6}
T {6 fins, as N30} 1020 1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 1050 0 1 {name=l121 lab=smp}
C {lab_pin.sym} 940 1080 0 0 {name=l122 lab=smp_b}
C {lab_pin.sym} 980 1110 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 980 1080 0 1 {name=l124 lab=vss}
C {asap7_pfet.sym} -300 1230 0 0 {name=N32 model=pmos_lvt l=20n nfin=2}
T {2 fins, as N5: a copy of the w line, so rclk tracks the widest pulse over corners} -240 1190 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 1200 0 1 {name=l125 lab=rclk_ramp}
C {lab_pin.sym} -320 1230 0 0 {name=l126 lab=ref_b}
C {lab_pin.sym} -280 1260 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} -280 1230 0 1 {name=l128 lab=vdd}
C {asap7_nfet.sym} 120 1230 0 0 {name=N33 model=nmos_lvt l=20n nfin=1}
T {minimum, as N6} 180 1190 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 1200 0 1 {name=l129 lab=rclk_ramp}
C {lab_pin.sym} 100 1230 0 0 {name=l130 lab=ref_b}
C {lab_pin.sym} 140 1260 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 140 1230 0 1 {name=l132 lab=vss}
C {asap7_pfet.sym} 540 1230 0 0 {name=N34 model=pmos_lvt l=20n nfin=2}
T {2 fins, as N10} 600 1190 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 1200 0 1 {name=l133 lab=rclk_b}
C {lab_pin.sym} 520 1230 0 0 {name=l134 lab=rclk_ramp}
C {lab_pin.sym} 560 1260 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 560 1230 0 1 {name=l136 lab=vdd}
C {asap7_nfet.sym} 960 1230 0 0 {name=N35 model=nmos_lvt l=20n nfin=2}
T {2 fins, as N11} 1020 1190 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 1200 0 1 {name=l137 lab=rclk_b}
C {lab_pin.sym} 940 1230 0 0 {name=l138 lab=rclk_ramp}
C {lab_pin.sym} 980 1260 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 980 1230 0 1 {name=l140 lab=vss}
C {asap7_pfet.sym} -300 1380 0 0 {name=N36 model=pmos_lvt l=20n nfin=4}
T {4 fins: the logic's register clock, 2 fF plus 1 fF wire} -240 1340 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 1350 0 1 {name=l141 lab=rclk}
C {lab_pin.sym} -320 1380 0 0 {name=l142 lab=rclk_b}
C {lab_pin.sym} -280 1410 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} -280 1380 0 1 {name=l144 lab=vdd}
C {asap7_nfet.sym} 120 1380 0 0 {name=N37 model=nmos_lvt l=20n nfin=4}
T {4 fins, as N36} 180 1340 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 1350 0 1 {name=l145 lab=rclk}
C {lab_pin.sym} 100 1380 0 0 {name=l146 lab=rclk_b}
C {lab_pin.sym} 140 1410 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 140 1380 0 1 {name=l148 lab=vss}
C {capa.sym} -300 1530 0 0 {name=C1 m=1 value="\{2.39f*cap_scale\}" footprint=1206 device="ideal capacitor"}
T {w step: 2.39 fF + 0.15 fF wire = 2.54 fF, 10 ps at tt} -270 1490 0 0 0.15 0.15 {}
C {lab_pin.sym} -300 1500 0 1 {name=l149 lab=wcap0}
C {lab_pin.sym} -300 1560 0 1 {name=l150 lab=vss}
C {capa.sym} 120 1530 0 0 {name=C2 m=1 value="\{4.92f*cap_scale\}" footprint=1206 device="ideal capacitor"}
T {two w steps: 4.92 + 0.15 = 2 x 2.54 fF} 150 1490 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 1500 0 1 {name=l151 lab=wcap1}
C {lab_pin.sym} 120 1560 0 1 {name=l152 lab=vss}
C {capa.sym} 540 1530 0 0 {name=C3 m=1 value="\{9.99f*cap_scale\}" footprint=1206 device="ideal capacitor"}
T {four w steps: 9.99 + 0.15 = 4 x 2.54 fF} 570 1490 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 1500 0 1 {name=l153 lab=wcap2}
C {lab_pin.sym} 540 1560 0 1 {name=l154 lab=vss}
C {capa.sym} 960 1530 0 0 {name=C4 m=1 value="\{0.75f*cap_scale\}" footprint=1206 device="ideal capacitor"}
T {0.75 fF fixed: with the switches' drains, sets the narrowest pulse (w=0) to 20 ps at tt} 990 1490 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 1500 0 1 {name=l155 lab=wline}
C {lab_pin.sym} 960 1560 0 1 {name=l156 lab=vss}
C {capa.sym} -300 1680 0 0 {name=C5 m=1 value="\{0.34f*cap_scale\}" footprint=1206 device="ideal capacitor"}
T {trim step: 0.34 fF + 0.15 fF wire = 0.49 fF, 2 ps at tt} -270 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} -300 1650 0 1 {name=l157 lab=tcap0}
C {lab_pin.sym} -300 1710 0 1 {name=l158 lab=vss}
C {capa.sym} 120 1680 0 0 {name=C6 m=1 value="\{0.82f*cap_scale\}" footprint=1206 device="ideal capacitor"}
T {two trim steps: 0.82 + 0.15 = 2 x 0.49 fF} 150 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 1650 0 1 {name=l159 lab=tcap1}
C {lab_pin.sym} 120 1710 0 1 {name=l160 lab=vss}
C {capa.sym} 540 1680 0 0 {name=C7 m=1 value="\{1.79f*cap_scale\}" footprint=1206 device="ideal capacitor"}
T {four trim steps: 1.79 + 0.15 = 4 x 0.49 fF} 570 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 1650 0 1 {name=l161 lab=tcap2}
C {lab_pin.sym} 540 1710 0 1 {name=l162 lab=vss}
C {capa.sym} 960 1680 0 0 {name=C8 m=1 value="\{3.74f*cap_scale\}" footprint=1206 device="ideal capacitor"}
T {eight trim steps: 3.74 + 0.15 = 8 x 0.49 fF} 990 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 1650 0 1 {name=l163 lab=tcap3}
C {lab_pin.sym} 960 1710 0 1 {name=l164 lab=vss}
C {capa.sym} -300 1830 0 0 {name=C9 m=1 value="\{17f*cap_scale\}" footprint=1206 device="ideal capacitor"}
T {17 fF on 2 fins (w line: 18.5 fF on 3 fins at w=7): rclk rises 8 to 40 ps after the widest pulse ends, every corner} -270 1790 0 0 0.15 0.15 {}
C {lab_pin.sym} -300 1800 0 1 {name=l165 lab=rclk_ramp}
C {lab_pin.sym} -300 1860 0 1 {name=l166 lab=vss}
C {capa.sym} -300 1980 0 0 {name=Cw_en_b m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
T {local wire} -270 1940 0 0 0.15 0.15 {}
C {lab_pin.sym} -300 1950 0 1 {name=l167 lab=en_b}
C {lab_pin.sym} -300 2010 0 1 {name=l168 lab=vss}
C {capa.sym} 120 1980 0 0 {name=Cw_ref_b m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
T {local wire} 150 1940 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 1950 0 1 {name=l169 lab=ref_b}
C {lab_pin.sym} 120 2010 0 1 {name=l170 lab=vss}
C {capa.sym} 540 1980 0 0 {name=Cw_wline m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
T {local wire} 570 1940 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 1950 0 1 {name=l171 lab=wline}
C {lab_pin.sym} 540 2010 0 1 {name=l172 lab=vss}
C {capa.sym} 960 1980 0 0 {name=Cw_wcap0 m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
T {local wire} 990 1940 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 1950 0 1 {name=l173 lab=wcap0}
C {lab_pin.sym} 960 2010 0 1 {name=l174 lab=vss}
C {capa.sym} -300 2130 0 0 {name=Cw_wcap1 m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
T {local wire} -270 2090 0 0 0.15 0.15 {}
C {lab_pin.sym} -300 2100 0 1 {name=l175 lab=wcap1}
C {lab_pin.sym} -300 2160 0 1 {name=l176 lab=vss}
C {capa.sym} 120 2130 0 0 {name=Cw_wcap2 m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
T {local wire} 150 2090 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 2100 0 1 {name=l177 lab=wcap2}
C {lab_pin.sym} 120 2160 0 1 {name=l178 lab=vss}
C {capa.sym} 540 2130 0 0 {name=Cw_ref_late_b m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
T {local wire} 570 2090 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 2100 0 1 {name=l179 lab=ref_late_b}
C {lab_pin.sym} 540 2160 0 1 {name=l180 lab=vss}
C {capa.sym} 960 2130 0 0 {name=Cw_pulse_b m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
T {local wire} 990 2090 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 2100 0 1 {name=l181 lab=pulse_b}
C {lab_pin.sym} 960 2160 0 1 {name=l182 lab=vss}
C {capa.sym} -300 2280 0 0 {name=Cw_nand_mid m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
T {local wire} -270 2240 0 0 0.15 0.15 {}
C {lab_pin.sym} -300 2250 0 1 {name=l183 lab=nand_mid}
C {lab_pin.sym} -300 2310 0 1 {name=l184 lab=vss}
C {capa.sym} 120 2280 0 0 {name=Cw_drv_mid m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
T {local wire} 150 2240 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 2250 0 1 {name=l185 lab=drv_mid}
C {lab_pin.sym} 120 2310 0 1 {name=l186 lab=vss}
C {capa.sym} 540 2280 0 0 {name=Cw_smp_mid m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
T {local wire} 570 2240 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 2250 0 1 {name=l187 lab=smp_mid}
C {lab_pin.sym} 540 2310 0 1 {name=l188 lab=vss}
C {capa.sym} 960 2280 0 0 {name=Cw_smp_ramp m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
T {local wire} 990 2240 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 2250 0 1 {name=l189 lab=smp_ramp}
C {lab_pin.sym} 960 2310 0 1 {name=l190 lab=vss}
C {capa.sym} -300 2430 0 0 {name=Cw_tcap0 m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
T {local wire} -270 2390 0 0 0.15 0.15 {}
C {lab_pin.sym} -300 2400 0 1 {name=l191 lab=tcap0}
C {lab_pin.sym} -300 2460 0 1 {name=l192 lab=vss}
C {capa.sym} 120 2430 0 0 {name=Cw_tcap1 m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
T {local wire} 150 2390 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 2400 0 1 {name=l193 lab=tcap1}
C {lab_pin.sym} 120 2460 0 1 {name=l194 lab=vss}
C {capa.sym} 540 2430 0 0 {name=Cw_tcap2 m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
T {local wire} 570 2390 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 2400 0 1 {name=l195 lab=tcap2}
C {lab_pin.sym} 540 2460 0 1 {name=l196 lab=vss}
C {capa.sym} 960 2430 0 0 {name=Cw_tcap3 m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
T {local wire} 990 2390 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 2400 0 1 {name=l197 lab=tcap3}
C {lab_pin.sym} 960 2460 0 1 {name=l198 lab=vss}
C {capa.sym} -300 2580 0 0 {name=Cw_smp_b m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
T {local wire} -270 2540 0 0 0.15 0.15 {}
C {lab_pin.sym} -300 2550 0 1 {name=l199 lab=smp_b}
C {lab_pin.sym} -300 2610 0 1 {name=l200 lab=vss}
C {capa.sym} 120 2580 0 0 {name=Cw_rclk_ramp m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
T {local wire} 150 2540 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 2550 0 1 {name=l201 lab=rclk_ramp}
C {lab_pin.sym} 120 2610 0 1 {name=l202 lab=vss}
C {capa.sym} 540 2580 0 0 {name=Cw_rclk_b m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
T {local wire} 570 2540 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 2550 0 1 {name=l203 lab=rclk_b}
C {lab_pin.sym} 540 2610 0 1 {name=l204 lab=vss}
