v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {bbpd: bang-bang detector. Two StrongARM latches fire on clk's rising edge: one on the tap pair (inp, inn), one on the quadrature pair (qp, qn) that lags it by 90 degrees and sits at its plateau. early = (inp>inn) XOR (qp>qn), held in a set-reset latch (pMOS stacks into a keeper) until the next clk.} -400 -420 0 0 0.3 0.3 {}
T {Polarity: at a rising crossing of inp the lagging qp is low, at a falling crossing it is high, so early = 1} -400 -350 0 0 0.2 0.2 {}
T {(ring early against clk) in both lock polarities. Latch outputs o1n/o2n fall when inp>inn / qp>qn.} -400 -328 0 0 0.2 0.2 {}
T {All four latch outputs drive two stack gates each, so both latches see equal loads.} -400 -306 0 0 0.2 0.2 {}
T {Every local net carries 0.15 fF x cap_scale x wire_scale; nets leaving the cell get 1 fF at the level above.} -400 -284 0 0 0.2 0.2 {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -80 0 0 {name=p2 lab=inp}
C {ipin.sym} -400 -60 0 0 {name=p3 lab=inn}
C {ipin.sym} -400 -40 0 0 {name=p4 lab=qp}
C {ipin.sym} -400 -20 0 0 {name=p5 lab=qn}
C {opin.sym} -400 0 0 0 {name=p6 lab=early}
C {iopin.sym} -400 20 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p8 lab=vss}
C {asap7_nfet.sym} 0 -60 0 0 {name=N101 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=t1}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=vss}
T {tail nfin 12: sets the evaluation current; resolves within the clk high time at ss} 60 -70 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 420 -60 0 0 {name=N102 model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 440 -90 0 1 {name=l5 lab=a1}
C {lab_pin.sym} 400 -60 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 440 -30 0 1 {name=l7 lab=t1}
C {lab_pin.sym} 440 -60 0 1 {name=l8 lab=vss}
T {input pair nfin 12 slvt: 15 mV/sqrt(12) per device keeps the 3-sigma offset far under the timing budget; slvt conducts at the taps' 0.3 V crossing} 480 -70 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 840 -60 0 0 {name=N103 model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 860 -90 0 1 {name=l9 lab=b1}
C {lab_pin.sym} 820 -60 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 860 -30 0 1 {name=l11 lab=t1}
C {lab_pin.sym} 860 -60 0 1 {name=l12 lab=vss}
T {matched to its pair} 900 -70 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 1260 -60 0 0 {name=N104 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1280 -90 0 1 {name=l13 lab=o1n}
C {lab_pin.sym} 1240 -60 0 0 {name=l14 lab=o1p}
C {lab_pin.sym} 1280 -30 0 1 {name=l15 lab=a1}
C {lab_pin.sym} 1280 -60 0 1 {name=l16 lab=vss}
T {latch nMOS nfin 4: regeneration speed; its offset is divided by the input stage's gain} 1320 -70 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 1680 -60 0 0 {name=N105 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1700 -90 0 1 {name=l17 lab=o1p}
C {lab_pin.sym} 1660 -60 0 0 {name=l18 lab=o1n}
C {lab_pin.sym} 1700 -30 0 1 {name=l19 lab=b1}
C {lab_pin.sym} 1700 -60 0 1 {name=l20 lab=vss}
T {matched to its pair} 1740 -70 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 2100 -60 0 0 {name=N106 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 -90 0 1 {name=l21 lab=o1n}
C {lab_pin.sym} 2080 -60 0 0 {name=l22 lab=o1p}
C {lab_pin.sym} 2120 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 2120 -60 0 1 {name=l24 lab=vdd}
T {latch pMOS nfin 2: restores the winning side to vdd; kept smaller than the nMOS} 2160 -70 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 0 100 0 0 {name=N107 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 70 0 1 {name=l25 lab=o1p}
C {lab_pin.sym} -20 100 0 0 {name=l26 lab=o1n}
C {lab_pin.sym} 20 130 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 100 0 1 {name=l28 lab=vdd}
T {matched to its pair} 60 90 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 420 100 0 0 {name=N108 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 70 0 1 {name=l29 lab=o1n}
C {lab_pin.sym} 400 100 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 440 130 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 440 100 0 1 {name=l32 lab=vdd}
T {precharge nfin 1: resets the output within the clk low time (several ns)} 480 90 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 840 100 0 0 {name=N109 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 70 0 1 {name=l33 lab=o1p}
C {lab_pin.sym} 820 100 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 860 130 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 860 100 0 1 {name=l36 lab=vdd}
T {matched} 900 90 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 1260 100 0 0 {name=N110 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 70 0 1 {name=l37 lab=a1}
C {lab_pin.sym} 1240 100 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 1280 130 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1280 100 0 1 {name=l40 lab=vdd}
T {precharges the input pair's drains: no memory of the last decision (no hysteresis)} 1320 90 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 1680 100 0 0 {name=N111 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 70 0 1 {name=l41 lab=b1}
C {lab_pin.sym} 1660 100 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 1700 130 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1700 100 0 1 {name=l44 lab=vdd}
T {matched} 1740 90 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 2100 100 0 0 {name=N201 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 2120 70 0 1 {name=l45 lab=t2}
C {lab_pin.sym} 2080 100 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 2120 130 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2120 100 0 1 {name=l48 lab=vss}
T {tail nfin 12: sets the evaluation current; resolves within the clk high time at ss} 2160 90 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 0 260 0 0 {name=N202 model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 20 230 0 1 {name=l49 lab=a2}
C {lab_pin.sym} -20 260 0 0 {name=l50 lab=qp}
C {lab_pin.sym} 20 290 0 1 {name=l51 lab=t2}
C {lab_pin.sym} 20 260 0 1 {name=l52 lab=vss}
T {same as the tap latch, so both load the ring alike} 60 250 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 420 260 0 0 {name=N203 model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 440 230 0 1 {name=l53 lab=b2}
C {lab_pin.sym} 400 260 0 0 {name=l54 lab=qn}
C {lab_pin.sym} 440 290 0 1 {name=l55 lab=t2}
C {lab_pin.sym} 440 260 0 1 {name=l56 lab=vss}
T {matched to its pair} 480 250 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 840 260 0 0 {name=N204 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 860 230 0 1 {name=l57 lab=o2n}
C {lab_pin.sym} 820 260 0 0 {name=l58 lab=o2p}
C {lab_pin.sym} 860 290 0 1 {name=l59 lab=a2}
C {lab_pin.sym} 860 260 0 1 {name=l60 lab=vss}
T {latch nMOS nfin 4: regeneration speed; its offset is divided by the input stage's gain} 900 250 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 1260 260 0 0 {name=N205 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1280 230 0 1 {name=l61 lab=o2p}
C {lab_pin.sym} 1240 260 0 0 {name=l62 lab=o2n}
C {lab_pin.sym} 1280 290 0 1 {name=l63 lab=b2}
C {lab_pin.sym} 1280 260 0 1 {name=l64 lab=vss}
T {matched to its pair} 1320 250 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 1680 260 0 0 {name=N206 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1700 230 0 1 {name=l65 lab=o2n}
C {lab_pin.sym} 1660 260 0 0 {name=l66 lab=o2p}
C {lab_pin.sym} 1700 290 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1700 260 0 1 {name=l68 lab=vdd}
T {latch pMOS nfin 2: restores the winning side to vdd; kept smaller than the nMOS} 1740 250 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 2100 260 0 0 {name=N207 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 230 0 1 {name=l69 lab=o2p}
C {lab_pin.sym} 2080 260 0 0 {name=l70 lab=o2n}
C {lab_pin.sym} 2120 290 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 2120 260 0 1 {name=l72 lab=vdd}
T {matched to its pair} 2160 250 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 0 420 0 0 {name=N208 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 390 0 1 {name=l73 lab=o2n}
C {lab_pin.sym} -20 420 0 0 {name=l74 lab=clk}
C {lab_pin.sym} 20 450 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 20 420 0 1 {name=l76 lab=vdd}
T {precharge nfin 1: resets the output within the clk low time (several ns)} 60 410 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 420 420 0 0 {name=N209 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 390 0 1 {name=l77 lab=o2p}
C {lab_pin.sym} 400 420 0 0 {name=l78 lab=clk}
C {lab_pin.sym} 440 450 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 440 420 0 1 {name=l80 lab=vdd}
T {matched} 480 410 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 840 420 0 0 {name=N210 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 390 0 1 {name=l81 lab=a2}
C {lab_pin.sym} 820 420 0 0 {name=l82 lab=clk}
C {lab_pin.sym} 860 450 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 860 420 0 1 {name=l84 lab=vdd}
T {precharges the input pair's drains: no memory of the last decision (no hysteresis)} 900 410 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 1260 420 0 0 {name=N211 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 390 0 1 {name=l85 lab=b2}
C {lab_pin.sym} 1240 420 0 0 {name=l86 lab=clk}
C {lab_pin.sym} 1280 450 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1280 420 0 1 {name=l88 lab=vdd}
T {matched} 1320 410 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 1680 420 0 0 {name=N301 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1700 390 0 1 {name=l89 lab=u1}
C {lab_pin.sym} 1660 420 0 0 {name=l90 lab=o2p}
C {lab_pin.sym} 1700 450 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1700 420 0 1 {name=l92 lab=vdd}
T {nfin 2: quadrature latch (decides first) on top} 1740 410 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 2100 420 0 0 {name=N302 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 390 0 1 {name=l93 lab=e}
C {lab_pin.sym} 2080 420 0 0 {name=l94 lab=o1n}
C {lab_pin.sym} 2120 450 0 1 {name=l95 lab=u1}
C {lab_pin.sym} 2120 420 0 1 {name=l96 lab=vdd}
T {nfin 2: sets early when inp>inn and qp<qn; overpowers the keeper} 2160 410 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 0 580 0 0 {name=N303 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 550 0 1 {name=l97 lab=u2}
C {lab_pin.sym} -20 580 0 0 {name=l98 lab=o2n}
C {lab_pin.sym} 20 610 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 20 580 0 1 {name=l100 lab=vdd}
T {nfin 2} 60 570 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 420 580 0 0 {name=N304 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 550 0 1 {name=l101 lab=e}
C {lab_pin.sym} 400 580 0 0 {name=l102 lab=o1p}
C {lab_pin.sym} 440 610 0 1 {name=l103 lab=u2}
C {lab_pin.sym} 440 580 0 1 {name=l104 lab=vdd}
T {nfin 2: sets early when inp<inn and qp>qn} 480 570 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 840 580 0 0 {name=N305 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 550 0 1 {name=l105 lab=u3}
C {lab_pin.sym} 820 580 0 0 {name=l106 lab=o2n}
C {lab_pin.sym} 860 610 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 860 580 0 1 {name=l108 lab=vdd}
T {nfin 2} 900 570 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 1260 580 0 0 {name=N306 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1280 550 0 1 {name=l109 lab=eb}
C {lab_pin.sym} 1240 580 0 0 {name=l110 lab=o1n}
C {lab_pin.sym} 1280 610 0 1 {name=l111 lab=u3}
C {lab_pin.sym} 1280 580 0 1 {name=l112 lab=vdd}
T {nfin 2: clears early when both latches read high} 1320 570 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 1680 580 0 0 {name=N307 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1700 550 0 1 {name=l113 lab=u4}
C {lab_pin.sym} 1660 580 0 0 {name=l114 lab=o2p}
C {lab_pin.sym} 1700 610 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1700 580 0 1 {name=l116 lab=vdd}
T {nfin 2} 1740 570 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 2100 580 0 0 {name=N308 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 550 0 1 {name=l117 lab=eb}
C {lab_pin.sym} 2080 580 0 0 {name=l118 lab=o1p}
C {lab_pin.sym} 2120 610 0 1 {name=l119 lab=u4}
C {lab_pin.sym} 2120 580 0 1 {name=l120 lab=vdd}
T {nfin 2: clears early when both latches read low} 2160 570 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 0 740 0 0 {name=N309 model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 20 710 0 1 {name=l121 lab=e}
C {lab_pin.sym} -20 740 0 0 {name=l122 lab=eb}
C {lab_pin.sym} 20 770 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 20 740 0 1 {name=l124 lab=vss}
T {keeper nfin 1, 40 nm: holds the decision for the reference cycle, weak enough to be overwritten by a stack} 60 730 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 420 740 0 0 {name=N310 model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 440 710 0 1 {name=l125 lab=e}
C {lab_pin.sym} 400 740 0 0 {name=l126 lab=eb}
C {lab_pin.sym} 440 770 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 440 740 0 1 {name=l128 lab=vdd}
T {keeper pMOS, 40 nm} 480 730 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 840 740 0 0 {name=N311 model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 860 710 0 1 {name=l129 lab=eb}
C {lab_pin.sym} 820 740 0 0 {name=l130 lab=e}
C {lab_pin.sym} 860 770 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 860 740 0 1 {name=l132 lab=vss}
T {keeper, matched} 900 730 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 1260 740 0 0 {name=N312 model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1280 710 0 1 {name=l133 lab=eb}
C {lab_pin.sym} 1240 740 0 0 {name=l134 lab=e}
C {lab_pin.sym} 1280 770 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1280 740 0 1 {name=l136 lab=vdd}
T {keeper pMOS, matched} 1320 730 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 1680 740 0 0 {name=N313 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1700 710 0 1 {name=l137 lab=early}
C {lab_pin.sym} 1660 740 0 0 {name=l138 lab=eb}
C {lab_pin.sym} 1700 770 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1700 740 0 1 {name=l140 lab=vdd}
T {output inverter nfin 2: drives the logic's input and 1 fF of wire} 1740 730 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 2100 740 0 0 {name=N401 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 710 0 1 {name=l141 lab=dec1}
C {lab_pin.sym} 2080 740 0 0 {name=l142 lab=o1n}
C {lab_pin.sym} 2120 770 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 2120 740 0 1 {name=l144 lab=vdd}
T {NAND nfin 1: dec1 rises once o1n or o1p falls} 2160 730 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 0 900 0 0 {name=N402 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 870 0 1 {name=l145 lab=dec1}
C {lab_pin.sym} -20 900 0 0 {name=l146 lab=o1p}
C {lab_pin.sym} 20 930 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 20 900 0 1 {name=l148 lab=vdd}
T {NAND nfin 1} 60 890 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 420 900 0 0 {name=N403 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 870 0 1 {name=l149 lab=dec1}
C {lab_pin.sym} 400 900 0 0 {name=l150 lab=o1n}
C {lab_pin.sym} 440 930 0 1 {name=l151 lab=m4}
C {lab_pin.sym} 440 900 0 1 {name=l152 lab=vss}
T {NAND nfin 1: low (a1, b1 apart) while both are precharged; loads o1n and o1p alike} 480 890 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 840 900 0 0 {name=N404 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 870 0 1 {name=l153 lab=m4}
C {lab_pin.sym} 820 900 0 0 {name=l154 lab=o1p}
C {lab_pin.sym} 860 930 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 860 900 0 1 {name=l156 lab=vss}
T {NAND nfin 1} 900 890 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 1260 900 0 0 {name=N405 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1280 870 0 1 {name=l157 lab=a1}
C {lab_pin.sym} 1240 900 0 0 {name=l158 lab=dec1}
C {lab_pin.sym} 1280 930 0 1 {name=l159 lab=b1}
C {lab_pin.sym} 1280 900 0 1 {name=l160 lab=vss}
T {join nfin 2: completes the discharge of the winning side after the latch has split} 1320 890 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 1680 900 0 0 {name=N314 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1700 870 0 1 {name=l161 lab=early}
C {lab_pin.sym} 1660 900 0 0 {name=l162 lab=eb}
C {lab_pin.sym} 1700 930 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1700 900 0 1 {name=l164 lab=vss}
T {output inverter nfin 2} 1740 890 0 0 0.18 0.18 {}
C {capa.sym} 0 1100 0 0 {name=Cw_t1 m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 0 1070 0 0 {name=l165 lab=t1}
C {lab_pin.sym} 0 1130 0 0 {name=l166 lab=vss}
C {capa.sym} 300 1100 0 0 {name=Cw_a1 m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 300 1070 0 0 {name=l167 lab=a1}
C {lab_pin.sym} 300 1130 0 0 {name=l168 lab=vss}
C {capa.sym} 600 1100 0 0 {name=Cw_b1 m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 600 1070 0 0 {name=l169 lab=b1}
C {lab_pin.sym} 600 1130 0 0 {name=l170 lab=vss}
C {capa.sym} 900 1100 0 0 {name=Cw_o1n m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 900 1070 0 0 {name=l171 lab=o1n}
C {lab_pin.sym} 900 1130 0 0 {name=l172 lab=vss}
C {capa.sym} 1200 1100 0 0 {name=Cw_o1p m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 1200 1070 0 0 {name=l173 lab=o1p}
C {lab_pin.sym} 1200 1130 0 0 {name=l174 lab=vss}
C {capa.sym} 1500 1100 0 0 {name=Cw_t2 m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 1500 1070 0 0 {name=l175 lab=t2}
C {lab_pin.sym} 1500 1130 0 0 {name=l176 lab=vss}
C {capa.sym} 1800 1100 0 0 {name=Cw_a2 m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 1800 1070 0 0 {name=l177 lab=a2}
C {lab_pin.sym} 1800 1130 0 0 {name=l178 lab=vss}
C {capa.sym} 2100 1100 0 0 {name=Cw_b2 m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 2100 1070 0 0 {name=l179 lab=b2}
C {lab_pin.sym} 2100 1130 0 0 {name=l180 lab=vss}
C {capa.sym} 0 1240 0 0 {name=Cw_o2n m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 0 1210 0 0 {name=l181 lab=o2n}
C {lab_pin.sym} 0 1270 0 0 {name=l182 lab=vss}
C {capa.sym} 300 1240 0 0 {name=Cw_o2p m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 300 1210 0 0 {name=l183 lab=o2p}
C {lab_pin.sym} 300 1270 0 0 {name=l184 lab=vss}
C {capa.sym} 600 1240 0 0 {name=Cw_u1 m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 600 1210 0 0 {name=l185 lab=u1}
C {lab_pin.sym} 600 1270 0 0 {name=l186 lab=vss}
C {capa.sym} 900 1240 0 0 {name=Cw_e m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 900 1210 0 0 {name=l187 lab=e}
C {lab_pin.sym} 900 1270 0 0 {name=l188 lab=vss}
C {capa.sym} 1200 1240 0 0 {name=Cw_u2 m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 1200 1210 0 0 {name=l189 lab=u2}
C {lab_pin.sym} 1200 1270 0 0 {name=l190 lab=vss}
C {capa.sym} 1500 1240 0 0 {name=Cw_u3 m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 1500 1210 0 0 {name=l191 lab=u3}
C {lab_pin.sym} 1500 1270 0 0 {name=l192 lab=vss}
C {capa.sym} 1800 1240 0 0 {name=Cw_eb m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 1800 1210 0 0 {name=l193 lab=eb}
C {lab_pin.sym} 1800 1270 0 0 {name=l194 lab=vss}
C {capa.sym} 2100 1240 0 0 {name=Cw_u4 m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 2100 1210 0 0 {name=l195 lab=u4}
C {lab_pin.sym} 2100 1270 0 0 {name=l196 lab=vss}
C {capa.sym} 0 1380 0 0 {name=Cw_dec1 m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 0 1350 0 0 {name=l197 lab=dec1}
C {lab_pin.sym} 0 1410 0 0 {name=l198 lab=vss}
C {capa.sym} 300 1380 0 0 {name=Cw_m4 m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 300 1350 0 0 {name=l199 lab=m4}
C {lab_pin.sym} 300 1410 0 0 {name=l200 lab=vss}
