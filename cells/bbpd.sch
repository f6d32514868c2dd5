v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {bbpd: bang-bang detector. Two StrongARM latches fire on clk's rising edge: one on the tap pair (inp, inn), one on the quadrature pair (qp, qn) that lags it by 90 degrees and sits at its plateau. early = (inp>inn) XOR (qp>qn), written into one of two set-reset latches (pMOS stacks into a keeper): early_r while sel is high, early_f while sel is low. Each holds until its own next decision.} -400 -420 0 0 0.3 0.3 {}
T {Polarity: at a rising crossing of inp the lagging qp is low, at a falling crossing it is high, so early = 1} -400 -350 0 0 0.2 0.2 {}
T {(ring early against clk) in both lock polarities. Latch outputs o1n/o2n fall when inp>inn / qp>qn.} -400 -328 0 0 0.2 0.2 {}
T {All four latch outputs drive four stack gates each (two per output), so both latches see equal loads.} -400 -306 0 0 0.2 0.2 {}
T {Every local net carries 0.15 fF x cap_scale x wire_scale; nets leaving the cell get 1 fF at the level above.} -400 -284 0 0 0.2 0.2 {}
T {Write window: the stacks reach vdd only through N601, gated by clkd, clk delayed by about 0.15 ns (cdb's ramp). A decision is written} -400 -262 0 0 0.2 0.2 {}
T {within that window after clk rises, so a sel edge later in clk's high time (an smp longer than sel's 0.5 ns hold) cannot copy it to the other output.} -400 -240 0 0 0.2 0.2 {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=sel}
C {ipin.sym} -400 -60 0 0 {name=p2 lab=inp}
C {ipin.sym} -400 -40 0 0 {name=p3 lab=inn}
C {ipin.sym} -400 -20 0 0 {name=p4 lab=qp}
C {ipin.sym} -400 0 0 0 {name=p5 lab=qn}
C {opin.sym} -400 20 0 0 {name=p6 lab=early_r}
C {opin.sym} -400 40 0 0 {name=p10 lab=early_f}
C {iopin.sym} -400 60 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p8 lab=vss}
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
C {asap7_nfet.sym} 0 1600 0 0 {name=N601 model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 20 1570 0 1 {name=l201 lab=cdb}
C {lab_pin.sym} -20 1600 0 0 {name=l202 lab=clk}
C {lab_pin.sym} 20 1630 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 20 1600 0 1 {name=l204 lab=vss}
T {delay nfin 1, 40 nm: its weak pull on Cd sets the write window} 60 1590 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 420 1600 0 0 {name=N602 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 1570 0 1 {name=l205 lab=cdb}
C {lab_pin.sym} 400 1600 0 0 {name=l206 lab=clk}
C {lab_pin.sym} 440 1630 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 440 1600 0 1 {name=l208 lab=vdd}
T {minimum: recharges Cd while clk is low} 480 1590 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 840 1600 0 0 {name=N603 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 1570 0 1 {name=l209 lab=clkd}
C {lab_pin.sym} 820 1600 0 0 {name=l210 lab=cdb}
C {lab_pin.sym} 860 1630 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 860 1600 0 1 {name=l212 lab=vdd}
T {minimum: squares cdb's ramp} 900 1590 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 1260 1600 0 0 {name=N604 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 1570 0 1 {name=l213 lab=clkd}
C {lab_pin.sym} 1240 1600 0 0 {name=l214 lab=cdb}
C {lab_pin.sym} 1280 1630 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 1280 1600 0 1 {name=l216 lab=vss}
T {minimum} 1320 1590 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 1680 1600 0 0 {name=N605 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 1570 0 1 {name=l217 lab=win}
C {lab_pin.sym} 1660 1600 0 0 {name=l218 lab=clkd}
C {lab_pin.sym} 1700 1630 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 1700 1600 0 1 {name=l220 lab=vdd}
T {minimum: win is high from clk low until the delay after clk rises} 1740 1590 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 2100 1600 0 0 {name=N606 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 1570 0 1 {name=l221 lab=win}
C {lab_pin.sym} 2080 1600 0 0 {name=l222 lab=clkd}
C {lab_pin.sym} 2120 1630 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 2120 1600 0 1 {name=l224 lab=vss}
T {minimum} 2160 1590 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 0 1760 0 0 {name=N607 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1730 0 1 {name=l225 lab=selb}
C {lab_pin.sym} -20 1760 0 0 {name=l226 lab=sel}
C {lab_pin.sym} 20 1790 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 20 1760 0 1 {name=l228 lab=vdd}
T {minimum: sel settles 10 ps before clk, the decision comes 20 ps after it} 60 1750 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 420 1760 0 0 {name=N608 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 1730 0 1 {name=l229 lab=selb}
C {lab_pin.sym} 400 1760 0 0 {name=l230 lab=sel}
C {lab_pin.sym} 440 1790 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 440 1760 0 1 {name=l232 lab=vss}
T {minimum} 480 1750 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 840 1760 0 0 {name=N609 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 1730 0 1 {name=l233 lab=gr}
C {lab_pin.sym} 820 1760 0 0 {name=l234 lab=sel}
C {lab_pin.sym} 860 1790 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 860 1760 0 1 {name=l236 lab=vdd}
T {gr = NAND(sel, win): low while early_r may be written} 900 1750 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 1260 1760 0 0 {name=N610 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1280 1730 0 1 {name=l237 lab=gr}
C {lab_pin.sym} 1240 1760 0 0 {name=l238 lab=win}
C {lab_pin.sym} 1280 1790 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 1280 1760 0 1 {name=l240 lab=vdd}
T {nfin 2: closes the window fast} 1320 1750 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 1680 1760 0 0 {name=N611 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1700 1730 0 1 {name=l241 lab=gr}
C {lab_pin.sym} 1660 1760 0 0 {name=l242 lab=sel}
C {lab_pin.sym} 1700 1790 0 1 {name=l243 lab=gm}
C {lab_pin.sym} 1700 1760 0 1 {name=l244 lab=vss}
T {nfin 2} 1740 1750 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 2100 1760 0 0 {name=N612 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 1730 0 1 {name=l245 lab=gm}
C {lab_pin.sym} 2080 1760 0 0 {name=l246 lab=win}
C {lab_pin.sym} 2120 1790 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 2120 1760 0 1 {name=l248 lab=vss}
T {nfin 2} 2160 1750 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 0 1840 0 0 {name=N613 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1810 0 1 {name=l249 lab=gf}
C {lab_pin.sym} -20 1840 0 0 {name=l250 lab=selb}
C {lab_pin.sym} 20 1870 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 20 1840 0 1 {name=l252 lab=vdd}
T {gf = NAND(selb, win), as gr} 60 1830 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 420 1840 0 0 {name=N614 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 1810 0 1 {name=l253 lab=gf}
C {lab_pin.sym} 400 1840 0 0 {name=l254 lab=win}
C {lab_pin.sym} 440 1870 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 440 1840 0 1 {name=l256 lab=vdd}
T {nfin 2} 480 1830 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 840 1840 0 0 {name=N615 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 1810 0 1 {name=l257 lab=gf}
C {lab_pin.sym} 820 1840 0 0 {name=l258 lab=selb}
C {lab_pin.sym} 860 1870 0 1 {name=l259 lab=gmf}
C {lab_pin.sym} 860 1840 0 1 {name=l260 lab=vss}
T {nfin 2} 900 1830 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 1260 1840 0 0 {name=N616 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1280 1810 0 1 {name=l261 lab=gmf}
C {lab_pin.sym} 1240 1840 0 0 {name=l262 lab=win}
C {lab_pin.sym} 1280 1870 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 1280 1840 0 1 {name=l264 lab=vss}
T {nfin 2} 1320 1830 0 0 0.18 0.18 {}
C {capa.sym} 1680 1840 0 0 {name=Cd m=1 value=\{7f*cap_scale\}}
C {lab_pin.sym} 1680 1810 0 0 {name=l265 lab=cdb}
C {lab_pin.sym} 1680 1870 0 0 {name=l266 lab=vss}
T {Cd 7 fF: with N601 a window of about 0.15 ns at tt, longer than a decision near the null, shorter than sel's 0.5 ns hold at ss} 1720 1830 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 0 1920 0 0 {name=N301 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 1890 0 1 {name=l301 lab=wr}
C {lab_pin.sym} -20 1920 0 0 {name=l302 lab=gr}
C {lab_pin.sym} 20 1950 0 1 {name=l303 lab=vdd}
C {lab_pin.sym} 20 1920 0 1 {name=l304 lab=vdd}
T {nfin 4: early_r's stacks while gr is low; one stack conducts at a time} 60 1910 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 420 1920 0 0 {name=N302 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 1890 0 1 {name=l305 lab=u1r}
C {lab_pin.sym} 400 1920 0 0 {name=l306 lab=o2p}
C {lab_pin.sym} 440 1950 0 1 {name=l307 lab=wr}
C {lab_pin.sym} 440 1920 0 1 {name=l308 lab=vdd}
T {nfin 2: quadrature latch (decides first) on top} 480 1910 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 840 1920 0 0 {name=N303 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 1890 0 1 {name=l309 lab=er}
C {lab_pin.sym} 820 1920 0 0 {name=l310 lab=o1n}
C {lab_pin.sym} 860 1950 0 1 {name=l311 lab=u1r}
C {lab_pin.sym} 860 1920 0 1 {name=l312 lab=vdd}
T {nfin 2: sets early when inp>inn and qp<qn} 900 1910 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 1260 1920 0 0 {name=N304 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1280 1890 0 1 {name=l313 lab=u2r}
C {lab_pin.sym} 1240 1920 0 0 {name=l314 lab=o2n}
C {lab_pin.sym} 1280 1950 0 1 {name=l315 lab=wr}
C {lab_pin.sym} 1280 1920 0 1 {name=l316 lab=vdd}
T {nfin 2} 1320 1910 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 1680 1920 0 0 {name=N305 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1700 1890 0 1 {name=l317 lab=er}
C {lab_pin.sym} 1660 1920 0 0 {name=l318 lab=o1p}
C {lab_pin.sym} 1700 1950 0 1 {name=l319 lab=u2r}
C {lab_pin.sym} 1700 1920 0 1 {name=l320 lab=vdd}
T {nfin 2: sets early when inp<inn and qp>qn} 1740 1910 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 2100 1920 0 0 {name=N306 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 1890 0 1 {name=l321 lab=u3r}
C {lab_pin.sym} 2080 1920 0 0 {name=l322 lab=o2n}
C {lab_pin.sym} 2120 1950 0 1 {name=l323 lab=wr}
C {lab_pin.sym} 2120 1920 0 1 {name=l324 lab=vdd}
T {nfin 2} 2160 1910 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 0 2080 0 0 {name=N307 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 2050 0 1 {name=l325 lab=ebr}
C {lab_pin.sym} -20 2080 0 0 {name=l326 lab=o1n}
C {lab_pin.sym} 20 2110 0 1 {name=l327 lab=u3r}
C {lab_pin.sym} 20 2080 0 1 {name=l328 lab=vdd}
T {nfin 2: clears early when both latches read high} 60 2070 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 420 2080 0 0 {name=N308 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 2050 0 1 {name=l329 lab=u4r}
C {lab_pin.sym} 400 2080 0 0 {name=l330 lab=o2p}
C {lab_pin.sym} 440 2110 0 1 {name=l331 lab=wr}
C {lab_pin.sym} 440 2080 0 1 {name=l332 lab=vdd}
T {nfin 2} 480 2070 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 840 2080 0 0 {name=N309 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 2050 0 1 {name=l333 lab=ebr}
C {lab_pin.sym} 820 2080 0 0 {name=l334 lab=o1p}
C {lab_pin.sym} 860 2110 0 1 {name=l335 lab=u4r}
C {lab_pin.sym} 860 2080 0 1 {name=l336 lab=vdd}
T {nfin 2: clears early when both latches read low} 900 2070 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 1260 2080 0 0 {name=N310 model=nmos_rvt l=80n nfin=1}
C {lab_pin.sym} 1280 2050 0 1 {name=l337 lab=er}
C {lab_pin.sym} 1240 2080 0 0 {name=l338 lab=ebr}
C {lab_pin.sym} 1280 2110 0 1 {name=l339 lab=vss}
C {lab_pin.sym} 1280 2080 0 1 {name=l340 lab=vss}
T {keeper nfin 1, 80 nm: holds the decision until the next one for this edge; weak, so a stack of three overwrites it fast} 1320 2070 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 1680 2080 0 0 {name=N311 model=pmos_rvt l=80n nfin=1}
C {lab_pin.sym} 1700 2050 0 1 {name=l341 lab=er}
C {lab_pin.sym} 1660 2080 0 0 {name=l342 lab=ebr}
C {lab_pin.sym} 1700 2110 0 1 {name=l343 lab=vdd}
C {lab_pin.sym} 1700 2080 0 1 {name=l344 lab=vdd}
T {keeper pMOS, 80 nm} 1740 2070 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 2100 2080 0 0 {name=N312 model=nmos_rvt l=80n nfin=1}
C {lab_pin.sym} 2120 2050 0 1 {name=l345 lab=ebr}
C {lab_pin.sym} 2080 2080 0 0 {name=l346 lab=er}
C {lab_pin.sym} 2120 2110 0 1 {name=l347 lab=vss}
C {lab_pin.sym} 2120 2080 0 1 {name=l348 lab=vss}
T {keeper, matched} 2160 2070 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 0 2240 0 0 {name=N313 model=pmos_rvt l=80n nfin=1}
C {lab_pin.sym} 20 2210 0 1 {name=l349 lab=ebr}
C {lab_pin.sym} -20 2240 0 0 {name=l350 lab=er}
C {lab_pin.sym} 20 2270 0 1 {name=l351 lab=vdd}
C {lab_pin.sym} 20 2240 0 1 {name=l352 lab=vdd}
T {keeper pMOS, matched} 60 2230 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 420 2240 0 0 {name=N314 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 2210 0 1 {name=l353 lab=early_r}
C {lab_pin.sym} 400 2240 0 0 {name=l354 lab=ebr}
C {lab_pin.sym} 440 2270 0 1 {name=l355 lab=vdd}
C {lab_pin.sym} 440 2240 0 1 {name=l356 lab=vdd}
T {output inverter nfin 2: drives the logic's input and 1 fF of wire} 480 2230 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 840 2240 0 0 {name=N315 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 2210 0 1 {name=l357 lab=early_r}
C {lab_pin.sym} 820 2240 0 0 {name=l358 lab=ebr}
C {lab_pin.sym} 860 2270 0 1 {name=l359 lab=vss}
C {lab_pin.sym} 860 2240 0 1 {name=l360 lab=vss}
T {output inverter nfin 2} 900 2230 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 0 2400 0 0 {name=N501 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 2370 0 1 {name=l501 lab=wf}
C {lab_pin.sym} -20 2400 0 0 {name=l502 lab=gf}
C {lab_pin.sym} 20 2430 0 1 {name=l503 lab=vdd}
C {lab_pin.sym} 20 2400 0 1 {name=l504 lab=vdd}
T {nfin 4: early_f's stacks while gf is low; as N301} 60 2390 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 420 2400 0 0 {name=N502 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 2370 0 1 {name=l505 lab=u1f}
C {lab_pin.sym} 400 2400 0 0 {name=l506 lab=o2p}
C {lab_pin.sym} 440 2430 0 1 {name=l507 lab=wf}
C {lab_pin.sym} 440 2400 0 1 {name=l508 lab=vdd}
T {early_f's stacks and keeper: a copy of early_r's} 480 2390 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 840 2400 0 0 {name=N503 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 2370 0 1 {name=l509 lab=ef}
C {lab_pin.sym} 820 2400 0 0 {name=l510 lab=o1n}
C {lab_pin.sym} 860 2430 0 1 {name=l511 lab=u1f}
C {lab_pin.sym} 860 2400 0 1 {name=l512 lab=vdd}
T {nfin 2} 900 2390 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 1260 2400 0 0 {name=N504 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1280 2370 0 1 {name=l513 lab=u2f}
C {lab_pin.sym} 1240 2400 0 0 {name=l514 lab=o2n}
C {lab_pin.sym} 1280 2430 0 1 {name=l515 lab=wf}
C {lab_pin.sym} 1280 2400 0 1 {name=l516 lab=vdd}
T {nfin 2} 1320 2390 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 1680 2400 0 0 {name=N505 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1700 2370 0 1 {name=l517 lab=ef}
C {lab_pin.sym} 1660 2400 0 0 {name=l518 lab=o1p}
C {lab_pin.sym} 1700 2430 0 1 {name=l519 lab=u2f}
C {lab_pin.sym} 1700 2400 0 1 {name=l520 lab=vdd}
T {nfin 2} 1740 2390 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 2100 2400 0 0 {name=N506 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 2370 0 1 {name=l521 lab=u3f}
C {lab_pin.sym} 2080 2400 0 0 {name=l522 lab=o2n}
C {lab_pin.sym} 2120 2430 0 1 {name=l523 lab=wf}
C {lab_pin.sym} 2120 2400 0 1 {name=l524 lab=vdd}
T {nfin 2} 2160 2390 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 0 2560 0 0 {name=N507 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 2530 0 1 {name=l525 lab=ebf}
C {lab_pin.sym} -20 2560 0 0 {name=l526 lab=o1n}
C {lab_pin.sym} 20 2590 0 1 {name=l527 lab=u3f}
C {lab_pin.sym} 20 2560 0 1 {name=l528 lab=vdd}
T {nfin 2} 60 2550 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 420 2560 0 0 {name=N508 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 2530 0 1 {name=l529 lab=u4f}
C {lab_pin.sym} 400 2560 0 0 {name=l530 lab=o2p}
C {lab_pin.sym} 440 2590 0 1 {name=l531 lab=wf}
C {lab_pin.sym} 440 2560 0 1 {name=l532 lab=vdd}
T {nfin 2} 480 2550 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 840 2560 0 0 {name=N509 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 2530 0 1 {name=l533 lab=ebf}
C {lab_pin.sym} 820 2560 0 0 {name=l534 lab=o1p}
C {lab_pin.sym} 860 2590 0 1 {name=l535 lab=u4f}
C {lab_pin.sym} 860 2560 0 1 {name=l536 lab=vdd}
T {nfin 2} 900 2550 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 1260 2560 0 0 {name=N510 model=nmos_rvt l=80n nfin=1}
C {lab_pin.sym} 1280 2530 0 1 {name=l537 lab=ef}
C {lab_pin.sym} 1240 2560 0 0 {name=l538 lab=ebf}
C {lab_pin.sym} 1280 2590 0 1 {name=l539 lab=vss}
C {lab_pin.sym} 1280 2560 0 1 {name=l540 lab=vss}
T {keeper, as N310} 1320 2550 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 1680 2560 0 0 {name=N511 model=pmos_rvt l=80n nfin=1}
C {lab_pin.sym} 1700 2530 0 1 {name=l541 lab=ef}
C {lab_pin.sym} 1660 2560 0 0 {name=l542 lab=ebf}
C {lab_pin.sym} 1700 2590 0 1 {name=l543 lab=vdd}
C {lab_pin.sym} 1700 2560 0 1 {name=l544 lab=vdd}
T {keeper pMOS} 1740 2550 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 2100 2560 0 0 {name=N512 model=nmos_rvt l=80n nfin=1}
C {lab_pin.sym} 2120 2530 0 1 {name=l545 lab=ebf}
C {lab_pin.sym} 2080 2560 0 0 {name=l546 lab=ef}
C {lab_pin.sym} 2120 2590 0 1 {name=l547 lab=vss}
C {lab_pin.sym} 2120 2560 0 1 {name=l548 lab=vss}
T {keeper, matched} 2160 2550 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 0 2720 0 0 {name=N513 model=pmos_rvt l=80n nfin=1}
C {lab_pin.sym} 20 2690 0 1 {name=l549 lab=ebf}
C {lab_pin.sym} -20 2720 0 0 {name=l550 lab=ef}
C {lab_pin.sym} 20 2750 0 1 {name=l551 lab=vdd}
C {lab_pin.sym} 20 2720 0 1 {name=l552 lab=vdd}
T {keeper pMOS, matched} 60 2710 0 0 0.18 0.18 {}
C {asap7_pfet.sym} 420 2720 0 0 {name=N514 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 2690 0 1 {name=l553 lab=early_f}
C {lab_pin.sym} 400 2720 0 0 {name=l554 lab=ebf}
C {lab_pin.sym} 440 2750 0 1 {name=l555 lab=vdd}
C {lab_pin.sym} 440 2720 0 1 {name=l556 lab=vdd}
T {output inverter nfin 2, as early_r's} 480 2710 0 0 0.18 0.18 {}
C {asap7_nfet.sym} 840 2720 0 0 {name=N515 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 2690 0 1 {name=l557 lab=early_f}
C {lab_pin.sym} 820 2720 0 0 {name=l558 lab=ebf}
C {lab_pin.sym} 860 2750 0 1 {name=l559 lab=vss}
C {lab_pin.sym} 860 2720 0 1 {name=l560 lab=vss}
T {output inverter nfin 2} 900 2710 0 0 0.18 0.18 {}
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
C {capa.sym} 0 1380 0 0 {name=Cw_dec1 m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 0 1350 0 0 {name=l197 lab=dec1}
C {lab_pin.sym} 0 1410 0 0 {name=l198 lab=vss}
C {capa.sym} 300 1380 0 0 {name=Cw_m4 m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 300 1350 0 0 {name=l199 lab=m4}
C {lab_pin.sym} 300 1410 0 0 {name=l200 lab=vss}
C {capa.sym} 600 1380 0 0 {name=Cw_win m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 600 1350 0 0 {name=l601 lab=win}
C {lab_pin.sym} 600 1410 0 0 {name=l602 lab=vss}
C {capa.sym} 900 1380 0 0 {name=Cw_cdb m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 900 1350 0 0 {name=l603 lab=cdb}
C {lab_pin.sym} 900 1410 0 0 {name=l604 lab=vss}
C {capa.sym} 1200 1380 0 0 {name=Cw_clkd m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 1200 1350 0 0 {name=l605 lab=clkd}
C {lab_pin.sym} 1200 1410 0 0 {name=l606 lab=vss}
C {capa.sym} 1500 1380 0 0 {name=Cw_selb m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 1500 1350 0 0 {name=l607 lab=selb}
C {lab_pin.sym} 1500 1410 0 0 {name=l608 lab=vss}
C {capa.sym} 1800 1380 0 0 {name=Cw_wr m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 1800 1350 0 0 {name=l609 lab=wr}
C {lab_pin.sym} 1800 1410 0 0 {name=l610 lab=vss}
C {capa.sym} 2100 1380 0 0 {name=Cw_wf m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 2100 1350 0 0 {name=l611 lab=wf}
C {lab_pin.sym} 2100 1410 0 0 {name=l612 lab=vss}
C {capa.sym} 0 2900 0 0 {name=Cw_u1r m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 0 2870 0 0 {name=l613 lab=u1r}
C {lab_pin.sym} 0 2930 0 0 {name=l614 lab=vss}
C {capa.sym} 300 2900 0 0 {name=Cw_u2r m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 300 2870 0 0 {name=l615 lab=u2r}
C {lab_pin.sym} 300 2930 0 0 {name=l616 lab=vss}
C {capa.sym} 600 2900 0 0 {name=Cw_u3r m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 600 2870 0 0 {name=l617 lab=u3r}
C {lab_pin.sym} 600 2930 0 0 {name=l618 lab=vss}
C {capa.sym} 900 2900 0 0 {name=Cw_u4r m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 900 2870 0 0 {name=l619 lab=u4r}
C {lab_pin.sym} 900 2930 0 0 {name=l620 lab=vss}
C {capa.sym} 1200 2900 0 0 {name=Cw_er m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 1200 2870 0 0 {name=l621 lab=er}
C {lab_pin.sym} 1200 2930 0 0 {name=l622 lab=vss}
C {capa.sym} 1500 2900 0 0 {name=Cw_ebr m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 1500 2870 0 0 {name=l623 lab=ebr}
C {lab_pin.sym} 1500 2930 0 0 {name=l624 lab=vss}
C {capa.sym} 0 3040 0 0 {name=Cw_u1f m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 0 3010 0 0 {name=l625 lab=u1f}
C {lab_pin.sym} 0 3070 0 0 {name=l626 lab=vss}
C {capa.sym} 300 3040 0 0 {name=Cw_u2f m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 300 3010 0 0 {name=l627 lab=u2f}
C {lab_pin.sym} 300 3070 0 0 {name=l628 lab=vss}
C {capa.sym} 600 3040 0 0 {name=Cw_u3f m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 600 3010 0 0 {name=l629 lab=u3f}
C {lab_pin.sym} 600 3070 0 0 {name=l630 lab=vss}
C {capa.sym} 900 3040 0 0 {name=Cw_u4f m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 900 3010 0 0 {name=l631 lab=u4f}
C {lab_pin.sym} 900 3070 0 0 {name=l632 lab=vss}
C {capa.sym} 1200 3040 0 0 {name=Cw_ef m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 1200 3010 0 0 {name=l633 lab=ef}
C {lab_pin.sym} 1200 3070 0 0 {name=l634 lab=vss}
C {capa.sym} 1500 3040 0 0 {name=Cw_ebf m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 1500 3010 0 0 {name=l635 lab=ebf}
C {lab_pin.sym} 1500 3070 0 0 {name=l636 lab=vss}
C {capa.sym} 1800 3040 0 0 {name=Cw_gr m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 1800 3010 0 0 {name=l637 lab=gr}
C {lab_pin.sym} 1800 3070 0 0 {name=l638 lab=vss}
C {capa.sym} 2100 3040 0 0 {name=Cw_gf m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 2100 3010 0 0 {name=l639 lab=gf}
C {lab_pin.sym} 2100 3070 0 0 {name=l640 lab=vss}
C {capa.sym} 0 3180 0 0 {name=Cw_gm m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 0 3150 0 0 {name=l641 lab=gm}
C {lab_pin.sym} 0 3210 0 0 {name=l642 lab=vss}
C {capa.sym} 300 3180 0 0 {name=Cw_gmf m=1 value=\{0.15f*cap_scale*wire_scale\}}
C {lab_pin.sym} 300 3150 0 0 {name=l643 lab=gmf}
C {lab_pin.sym} 300 3210 0 0 {name=l644 lab=vss}
