v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {outbuf: differential to single-ended clock buffer with a glitch-free enable. inp/inn (one ring tap pair) drive matched inverters joined by a cross-coupled pair; c (in phase with inp) is gated by en and drives out.} -400 -420 0 0 0.3 0.3 {}
T {out = c AND en. en is oe through two TSPC flops clocked by d (c's complement): it changes only while c is low,} -400 -350 0 0 0.2 0.2 {}
T {so no shortened pulse reaches out whenever oe changes; out stays low while en is low (two ring cycles after oe falls).} -400 -328 0 0 0.2 0.2 {}
T {Duty: both edges of a come from the crossing of inp and inn; each later edge passes alternately n and p devices} -400 -306 0 0 0.2 0.2 {}
T {with equal fanouts, so an n/p strength shift between corners cancels to first order.} -400 -284 0 0 0.2 0.2 {}
T {Every local net carries 0.15 fF x cap_scale x wire_scale; out's load (20 fF plus 1 fF of wire) is the level above's.} -400 -262 0 0 0.2 0.2 {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -80 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -60 0 0 {name=p3 lab=oe}
C {opin.sym} -400 -40 0 0 {name=p4 lab=out}
C {iopin.sym} -400 -20 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vss}
C {asap7_pfet.sym} 0 -60 0 0 {name=N11 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=a}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=vdd}
T {input inverters nfin 2/2: switch at the taps' crossing, a light load on the ring} 60 -70 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 420 -60 0 0 {name=N12 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 -90 0 1 {name=l5 lab=a}
C {lab_pin.sym} 400 -60 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 440 -30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 440 -60 0 1 {name=l8 lab=vss}
T {nfin 2} 480 -70 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 840 -60 0 0 {name=N13 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 -90 0 1 {name=l9 lab=b}
C {lab_pin.sym} 820 -60 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 860 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 860 -60 0 1 {name=l12 lab=vdd}
T {matched to the inp side} 900 -70 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 1260 -60 0 0 {name=N14 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1280 -90 0 1 {name=l13 lab=b}
C {lab_pin.sym} 1240 -60 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 1280 -30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1280 -60 0 1 {name=l16 lab=vss}
T {matched} 1320 -70 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 1680 -60 0 0 {name=N15 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 -90 0 1 {name=l17 lab=a}
C {lab_pin.sym} 1660 -60 0 0 {name=l18 lab=b}
C {lab_pin.sym} 1700 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1700 -60 0 1 {name=l20 lab=vdd}
T {cross-coupled pair nfin 1/1: a and b switch together, at the crossing of inp and inn, so the taps' common level and edge shape do not move the duty} 1740 -70 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 2100 -60 0 0 {name=N16 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 -90 0 1 {name=l21 lab=a}
C {lab_pin.sym} 2080 -60 0 0 {name=l22 lab=b}
C {lab_pin.sym} 2120 -30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2120 -60 0 1 {name=l24 lab=vss}
T {nfin 1} 2160 -70 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 0 100 0 0 {name=N17 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 70 0 1 {name=l25 lab=b}
C {lab_pin.sym} -20 100 0 0 {name=l26 lab=a}
C {lab_pin.sym} 20 130 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 100 0 1 {name=l28 lab=vdd}
T {matched} 60 90 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 420 100 0 0 {name=N18 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 70 0 1 {name=l29 lab=b}
C {lab_pin.sym} 400 100 0 0 {name=l30 lab=a}
C {lab_pin.sym} 440 130 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 440 100 0 1 {name=l32 lab=vss}
T {matched} 480 90 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 840 100 0 0 {name=N21 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 860 70 0 1 {name=l33 lab=c}
C {lab_pin.sym} 820 100 0 0 {name=l34 lab=a}
C {lab_pin.sym} 860 130 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 860 100 0 1 {name=l36 lab=vdd}
T {nfin 4/4: c is the clock in phase with inp; fanout matched to the stages after it} 900 90 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 1260 100 0 0 {name=N22 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1280 70 0 1 {name=l37 lab=c}
C {lab_pin.sym} 1240 100 0 0 {name=l38 lab=a}
C {lab_pin.sym} 1280 130 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1280 100 0 1 {name=l40 lab=vss}
T {nfin 4} 1320 90 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 1680 100 0 0 {name=N23 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1700 70 0 1 {name=l41 lab=d}
C {lab_pin.sym} 1660 100 0 0 {name=l42 lab=b}
C {lab_pin.sym} 1700 130 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1700 100 0 1 {name=l44 lab=vdd}
T {d, the clock in phase with inn, clocks the synchroniser: a and b see equal loads} 1740 90 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 2100 100 0 0 {name=N24 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2120 70 0 1 {name=l45 lab=d}
C {lab_pin.sym} 2080 100 0 0 {name=l46 lab=b}
C {lab_pin.sym} 2120 130 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2120 100 0 1 {name=l48 lab=vss}
T {matched} 2160 90 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 0 260 0 0 {name=N31 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 230 0 1 {name=l49 lab=f3s1}
C {lab_pin.sym} -20 260 0 0 {name=l50 lab=oe}
C {lab_pin.sym} 20 290 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 260 0 1 {name=l52 lab=vdd}
T {synchroniser flop 1 nfin 1: samples oe when c falls (d rises); may go metastable} 60 250 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 420 260 0 0 {name=N32 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 230 0 1 {name=l53 lab=f3x}
C {lab_pin.sym} 400 260 0 0 {name=l54 lab=d}
C {lab_pin.sym} 440 290 0 1 {name=l55 lab=f3s1}
C {lab_pin.sym} 440 260 0 1 {name=l56 lab=vdd}
T {TSPC stage 1 (p-latch): follows D while the clock is low} 480 250 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 840 260 0 0 {name=N33 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 230 0 1 {name=l57 lab=f3x}
C {lab_pin.sym} 820 260 0 0 {name=l58 lab=oe}
C {lab_pin.sym} 860 290 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 860 260 0 1 {name=l60 lab=vss}
T {nfin 1} 900 250 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 1260 260 0 0 {name=N34 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 230 0 1 {name=l61 lab=f3y}
C {lab_pin.sym} 1240 260 0 0 {name=l62 lab=d}
C {lab_pin.sym} 1280 290 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1280 260 0 1 {name=l64 lab=vdd}
T {stage 2: precharged while the clock is low} 1320 250 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 1680 260 0 0 {name=N35 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 230 0 1 {name=l65 lab=f3y}
C {lab_pin.sym} 1660 260 0 0 {name=l66 lab=f3x}
C {lab_pin.sym} 1700 290 0 1 {name=l67 lab=f3s2}
C {lab_pin.sym} 1700 260 0 1 {name=l68 lab=vss}
T {nfin 1} 1740 250 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 2100 260 0 0 {name=N36 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 230 0 1 {name=l69 lab=f3s2}
C {lab_pin.sym} 2080 260 0 0 {name=l70 lab=d}
C {lab_pin.sym} 2120 290 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2120 260 0 1 {name=l72 lab=vss}
T {nfin 1} 2160 250 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 0 420 0 0 {name=N37 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 390 0 1 {name=l73 lab=q1}
C {lab_pin.sym} -20 420 0 0 {name=l74 lab=f3y}
C {lab_pin.sym} 20 450 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 20 420 0 1 {name=l76 lab=vdd}
T {stage 3: Q = not D, taken at the clock's rising edge} 60 410 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 420 420 0 0 {name=N38 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 390 0 1 {name=l77 lab=q1}
C {lab_pin.sym} 400 420 0 0 {name=l78 lab=d}
C {lab_pin.sym} 440 450 0 1 {name=l79 lab=f3s3}
C {lab_pin.sym} 440 420 0 1 {name=l80 lab=vss}
T {nfin 1} 480 410 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 840 420 0 0 {name=N39 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 390 0 1 {name=l81 lab=f3s3}
C {lab_pin.sym} 820 420 0 0 {name=l82 lab=f3y}
C {lab_pin.sym} 860 450 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 860 420 0 1 {name=l84 lab=vss}
T {nfin 1} 900 410 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 1260 420 0 0 {name=N41 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 390 0 1 {name=l85 lab=f4s1}
C {lab_pin.sym} 1240 420 0 0 {name=l86 lab=q1}
C {lab_pin.sym} 1280 450 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1280 420 0 1 {name=l88 lab=vdd}
T {flop 2: a full ring cycle later; en changes only while c is low} 1320 410 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 1680 420 0 0 {name=N42 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 390 0 1 {name=l89 lab=f4x}
C {lab_pin.sym} 1660 420 0 0 {name=l90 lab=d}
C {lab_pin.sym} 1700 450 0 1 {name=l91 lab=f4s1}
C {lab_pin.sym} 1700 420 0 1 {name=l92 lab=vdd}
T {TSPC stage 1 (p-latch): follows D while the clock is low} 1740 410 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 2100 420 0 0 {name=N43 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 390 0 1 {name=l93 lab=f4x}
C {lab_pin.sym} 2080 420 0 0 {name=l94 lab=q1}
C {lab_pin.sym} 2120 450 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2120 420 0 1 {name=l96 lab=vss}
T {nfin 1} 2160 410 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 0 580 0 0 {name=N44 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 550 0 1 {name=l97 lab=f4y}
C {lab_pin.sym} -20 580 0 0 {name=l98 lab=d}
C {lab_pin.sym} 20 610 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 20 580 0 1 {name=l100 lab=vdd}
T {stage 2: precharged while the clock is low} 60 570 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 420 580 0 0 {name=N45 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 550 0 1 {name=l101 lab=f4y}
C {lab_pin.sym} 400 580 0 0 {name=l102 lab=f4x}
C {lab_pin.sym} 440 610 0 1 {name=l103 lab=f4s2}
C {lab_pin.sym} 440 580 0 1 {name=l104 lab=vss}
T {nfin 1} 480 570 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 840 580 0 0 {name=N46 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 550 0 1 {name=l105 lab=f4s2}
C {lab_pin.sym} 820 580 0 0 {name=l106 lab=d}
C {lab_pin.sym} 860 610 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 860 580 0 1 {name=l108 lab=vss}
T {nfin 1} 900 570 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 1260 580 0 0 {name=N47 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 550 0 1 {name=l109 lab=en}
C {lab_pin.sym} 1240 580 0 0 {name=l110 lab=f4y}
C {lab_pin.sym} 1280 610 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1280 580 0 1 {name=l112 lab=vdd}
T {stage 3: Q = not D, taken at the clock's rising edge} 1320 570 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 1680 580 0 0 {name=N48 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 550 0 1 {name=l113 lab=en}
C {lab_pin.sym} 1660 580 0 0 {name=l114 lab=d}
C {lab_pin.sym} 1700 610 0 1 {name=l115 lab=f4s3}
C {lab_pin.sym} 1700 580 0 1 {name=l116 lab=vss}
T {nfin 1} 1740 570 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 2100 580 0 0 {name=N49 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 550 0 1 {name=l117 lab=f4s3}
C {lab_pin.sym} 2080 580 0 0 {name=l118 lab=f4y}
C {lab_pin.sym} 2120 610 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2120 580 0 1 {name=l120 lab=vss}
T {nfin 1} 2160 570 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 0 740 0 0 {name=N51 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 710 0 1 {name=l121 lab=g}
C {lab_pin.sym} -20 740 0 0 {name=l122 lab=c}
C {lab_pin.sym} 20 770 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 20 740 0 1 {name=l124 lab=vdd}
T {gate NAND nfin 8: g = not (c and en)} 60 730 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 420 740 0 0 {name=N52 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 440 710 0 1 {name=l125 lab=g}
C {lab_pin.sym} 400 740 0 0 {name=l126 lab=en}
C {lab_pin.sym} 440 770 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 440 740 0 1 {name=l128 lab=vdd}
T {nfin 8: holds g high (out low) while en is low} 480 730 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 840 740 0 0 {name=N53 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 860 710 0 1 {name=l129 lab=g}
C {lab_pin.sym} 820 740 0 0 {name=l130 lab=c}
C {lab_pin.sym} 860 770 0 1 {name=l131 lab=m5}
C {lab_pin.sym} 860 740 0 1 {name=l132 lab=vss}
T {nfin 10: the switching input on top, series pair sized for equal rise and fall} 900 730 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 1260 740 0 0 {name=N54 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1280 710 0 1 {name=l133 lab=m5}
C {lab_pin.sym} 1240 740 0 0 {name=l134 lab=en}
C {lab_pin.sym} 1280 770 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1280 740 0 1 {name=l136 lab=vss}
T {nfin 10} 1320 730 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 1680 740 0 0 {name=N55 model=pmos_lvt l=20n nfin=22}
C {lab_pin.sym} 1700 710 0 1 {name=l137 lab=out}
C {lab_pin.sym} 1660 740 0 0 {name=l138 lab=g}
C {lab_pin.sym} 1700 770 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1700 740 0 1 {name=l140 lab=vdd}
T {output driver nfin 22/16: 20 fF plus wire at 4 GHz with edges near those of the inner stages (fanout about 4)} 1740 730 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 2100 740 0 0 {name=N56 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2120 710 0 1 {name=l141 lab=out}
C {lab_pin.sym} 2080 740 0 0 {name=l142 lab=g}
C {lab_pin.sym} 2120 770 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 2120 740 0 1 {name=l144 lab=vss}
T {nfin 16} 2160 730 0 0 0.18 0.18 {}
C {capa.sym} 0 940 0 0 {name=Cw_a m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 0 910 0 0 {name=l145 lab=a}
C {lab_pin.sym} 0 970 0 0 {name=l146 lab=vss}
C {capa.sym} 300 940 0 0 {name=Cw_b m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 300 910 0 0 {name=l147 lab=b}
C {lab_pin.sym} 300 970 0 0 {name=l148 lab=vss}
C {capa.sym} 600 940 0 0 {name=Cw_c m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 600 910 0 0 {name=l149 lab=c}
C {lab_pin.sym} 600 970 0 0 {name=l150 lab=vss}
C {capa.sym} 900 940 0 0 {name=Cw_d m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 900 910 0 0 {name=l151 lab=d}
C {lab_pin.sym} 900 970 0 0 {name=l152 lab=vss}
C {capa.sym} 1200 940 0 0 {name=Cw_f3s1 m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 1200 910 0 0 {name=l153 lab=f3s1}
C {lab_pin.sym} 1200 970 0 0 {name=l154 lab=vss}
C {capa.sym} 1500 940 0 0 {name=Cw_f3x m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 1500 910 0 0 {name=l155 lab=f3x}
C {lab_pin.sym} 1500 970 0 0 {name=l156 lab=vss}
C {capa.sym} 1800 940 0 0 {name=Cw_f3y m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 1800 910 0 0 {name=l157 lab=f3y}
C {lab_pin.sym} 1800 970 0 0 {name=l158 lab=vss}
C {capa.sym} 2100 940 0 0 {name=Cw_f3s2 m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 2100 910 0 0 {name=l159 lab=f3s2}
C {lab_pin.sym} 2100 970 0 0 {name=l160 lab=vss}
C {capa.sym} 0 1080 0 0 {name=Cw_q1 m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 0 1050 0 0 {name=l161 lab=q1}
C {lab_pin.sym} 0 1110 0 0 {name=l162 lab=vss}
C {capa.sym} 300 1080 0 0 {name=Cw_f3s3 m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 300 1050 0 0 {name=l163 lab=f3s3}
C {lab_pin.sym} 300 1110 0 0 {name=l164 lab=vss}
C {capa.sym} 600 1080 0 0 {name=Cw_f4s1 m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 600 1050 0 0 {name=l165 lab=f4s1}
C {lab_pin.sym} 600 1110 0 0 {name=l166 lab=vss}
C {capa.sym} 900 1080 0 0 {name=Cw_f4x m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 900 1050 0 0 {name=l167 lab=f4x}
C {lab_pin.sym} 900 1110 0 0 {name=l168 lab=vss}
C {capa.sym} 1200 1080 0 0 {name=Cw_f4y m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 1200 1050 0 0 {name=l169 lab=f4y}
C {lab_pin.sym} 1200 1110 0 0 {name=l170 lab=vss}
C {capa.sym} 1500 1080 0 0 {name=Cw_f4s2 m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 1500 1050 0 0 {name=l171 lab=f4s2}
C {lab_pin.sym} 1500 1110 0 0 {name=l172 lab=vss}
C {capa.sym} 1800 1080 0 0 {name=Cw_en m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 1800 1050 0 0 {name=l173 lab=en}
C {lab_pin.sym} 1800 1110 0 0 {name=l174 lab=vss}
C {capa.sym} 2100 1080 0 0 {name=Cw_f4s3 m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 2100 1050 0 0 {name=l175 lab=f4s3}
C {lab_pin.sym} 2100 1110 0 0 {name=l176 lab=vss}
C {capa.sym} 0 1220 0 0 {name=Cw_g m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 0 1190 0 0 {name=l177 lab=g}
C {lab_pin.sym} 0 1250 0 0 {name=l178 lab=vss}
C {capa.sym} 300 1220 0 0 {name=Cw_m5 m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 300 1190 0 0 {name=l179 lab=m5}
C {lab_pin.sym} 300 1250 0 0 {name=l180 lab=vss}
