v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {pulsegen: each reference edge makes a short trigger, and both triggers share one smp-to-pulse chain. The rising edge passes a fixed
ramp (ctr), the falling edge the skew ramp (skw), whose capacitance equals ctr's at skew code 128; each opens its own window s_b (NAND of
its input x and x's slow complement y). The windows merge (smp_n = NAND of both, the edges are 2 ns apart) into one smp buffer and one
lead ramp (trim caps), w ramp and pulse stage, so smp-to-pulse is the same circuit at both edges and the skew loop, which aligns the smp
edges, corrects everything before the merge. The pulse stage is gated by g = en and (rise or dual): the falling edge's pulse needs dual.
Window r's close is rclk, and the codes change just after it: skw rests at 0 V then (ref's high half); lead is still emptying, so a trim
cap switched off keeps some charge, which shortens the next leads by under 0.2 ps at ss. lead rests at 0 V before each window opens.} -600 -520 0 0 0.25 0.25 {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=ref}
C {ipin.sym} -600 -280 0 0 {name=p2 lab=w2}
C {ipin.sym} -600 -260 0 0 {name=p3 lab=w1}
C {ipin.sym} -600 -240 0 0 {name=p4 lab=w0}
C {ipin.sym} -600 -220 0 0 {name=p5 lab=trim7}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=trim6}
C {ipin.sym} -600 -180 0 0 {name=p7 lab=trim5}
C {ipin.sym} -600 -160 0 0 {name=p8 lab=trim4}
C {ipin.sym} -600 -140 0 0 {name=p9 lab=trim3}
C {ipin.sym} -600 -120 0 0 {name=p10 lab=trim2}
C {ipin.sym} -600 -100 0 0 {name=p11 lab=trim1}
C {ipin.sym} -600 -80 0 0 {name=p12 lab=trim0}
C {ipin.sym} -600 -60 0 0 {name=p13 lab=skew7}
C {ipin.sym} -600 -40 0 0 {name=p14 lab=skew6}
C {ipin.sym} -600 -20 0 0 {name=p15 lab=skew5}
C {ipin.sym} -600 0 0 0 {name=p16 lab=skew4}
C {ipin.sym} -600 20 0 0 {name=p17 lab=skew3}
C {ipin.sym} -600 40 0 0 {name=p18 lab=skew2}
C {ipin.sym} -600 60 0 0 {name=p19 lab=skew1}
C {ipin.sym} -600 80 0 0 {name=p20 lab=skew0}
C {ipin.sym} -600 100 0 0 {name=p21 lab=dual}
C {ipin.sym} -600 120 0 0 {name=p22 lab=en}
C {opin.sym} -600 140 0 0 {name=p23 lab=pulse}
C {opin.sym} -600 160 0 0 {name=p24 lab=smp}
C {opin.sym} -600 180 0 0 {name=p25 lab=rise}
C {opin.sym} -600 200 0 0 {name=p26 lab=rclk}
C {iopin.sym} -600 220 0 0 {name=p27 lab=vdd}
C {iopin.sym} -600 240 0 0 {name=p28 lab=vss}
T {REFERENCE AND RISE} -320 -345 0 0 0.3 0.3 {}
C {asap7_pfet.sym} -300 -270 0 0 {name=N1 model=pmos_lvt l=20n nfin=6}
T {6 fins: drives the ctr ramp's 18 fins and rise's 8} -240 -310 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 -300 0 1 {name=lN1d lab=ref_b}
C {lab_pin.sym} -320 -270 0 0 {name=lN1g lab=ref}
C {lab_pin.sym} -280 -240 0 1 {name=lN1s lab=vdd}
C {lab_pin.sym} -280 -270 0 1 {name=lN1b lab=vdd}
C {asap7_nfet.sym} 120 -270 0 0 {name=N2 model=nmos_lvt l=20n nfin=6}
T {6 fins, as N1} 180 -310 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 -300 0 1 {name=lN2d lab=ref_b}
C {lab_pin.sym} 100 -270 0 0 {name=lN2g lab=ref}
C {lab_pin.sym} 140 -240 0 1 {name=lN2s lab=vss}
C {lab_pin.sym} 140 -270 0 1 {name=lN2b lab=vss}
C {asap7_pfet.sym} 540 -270 0 0 {name=N3 model=pmos_lvt l=20n nfin=4}
T {4 fins: the detector's sel (6 fins) plus 1 fF wire; settles long before either smp} 600 -310 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 -300 0 1 {name=lN3d lab=rise}
C {lab_pin.sym} 520 -270 0 0 {name=lN3g lab=ref_b}
C {lab_pin.sym} 560 -240 0 1 {name=lN3s lab=vdd}
C {lab_pin.sym} 560 -270 0 1 {name=lN3b lab=vdd}
C {asap7_nfet.sym} 960 -270 0 0 {name=N4 model=nmos_lvt l=20n nfin=4}
T {4 fins, as N3} 1020 -310 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 -300 0 1 {name=lN4d lab=rise}
C {lab_pin.sym} 940 -270 0 0 {name=lN4g lab=ref_b}
C {lab_pin.sym} 980 -240 0 1 {name=lN4s lab=vss}
C {lab_pin.sym} 980 -270 0 1 {name=lN4b lab=vss}
T {CENTRING RAMP: ref rising to xr, skw's structure at code 128} -320 -195 0 0 0.3 0.3 {}
C {asap7_pfet.sym} -300 -120 0 0 {name=N5 model=pmos_lvt l=20n nfin=6}
T {6 fins, as N13} -240 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 -150 0 1 {name=lN5d lab=ctr}
C {lab_pin.sym} -320 -120 0 0 {name=lN5g lab=ref_b}
C {lab_pin.sym} -280 -90 0 1 {name=lN5s lab=vdd}
C {lab_pin.sym} -280 -120 0 1 {name=lN5b lab=vdd}
C {asap7_nfet.sym} 120 -120 0 0 {name=N6 model=nmos_lvt l=20n nfin=12}
T {12 fins, as N14} 180 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 -150 0 1 {name=lN6d lab=ctr}
C {lab_pin.sym} 100 -120 0 0 {name=lN6g lab=ref_b}
C {lab_pin.sym} 140 -90 0 1 {name=lN6s lab=vss}
C {lab_pin.sym} 140 -120 0 1 {name=lN6b lab=vss}
C {asap7_nfet.sym} 540 -120 0 0 {name=N7 model=nmos_slvt l=20n nfin=128}
T {128 fins, held on: N22 with skew7 set} 600 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 -150 0 1 {name=lN7d lab=ctr}
C {lab_pin.sym} 520 -120 0 0 {name=lN7g lab=vdd}
C {lab_pin.sym} 560 -90 0 1 {name=lN7s lab=ccap}
C {lab_pin.sym} 560 -120 0 1 {name=lN7b lab=vss}
C {asap7_nfet.sym} 960 -120 0 0 {name=N8 model=nmos_slvt l=20n nfin=127}
T {127 fins, held off: the drains of N15..N21} 1020 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 -150 0 1 {name=lN8d lab=ctr}
C {lab_pin.sym} 940 -120 0 0 {name=lN8g lab=vss}
C {lab_pin.sym} 980 -90 0 1 {name=lN8s lab=cdum}
C {lab_pin.sym} 980 -120 0 1 {name=lN8b lab=vss}
C {asap7_pfet.sym} -300 30 0 0 {name=N9 model=pmos_lvt l=20n nfin=2}
T {2 fins, as N23} -240 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 0 0 1 {name=lN9d lab=ctr_b}
C {lab_pin.sym} -320 30 0 0 {name=lN9g lab=ctr}
C {lab_pin.sym} -280 60 0 1 {name=lN9s lab=vdd}
C {lab_pin.sym} -280 30 0 1 {name=lN9b lab=vdd}
C {asap7_nfet.sym} 120 30 0 0 {name=N10 model=nmos_lvt l=20n nfin=2}
T {2 fins, as N24} 180 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 0 0 1 {name=lN10d lab=ctr_b}
C {lab_pin.sym} 100 30 0 0 {name=lN10g lab=ctr}
C {lab_pin.sym} 140 60 0 1 {name=lN10s lab=vss}
C {lab_pin.sym} 140 30 0 1 {name=lN10b lab=vss}
C {asap7_pfet.sym} 540 30 0 0 {name=N11 model=pmos_lvt l=20n nfin=4}
T {4 fins, as N25} 600 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 0 0 1 {name=lN11d lab=xr}
C {lab_pin.sym} 520 30 0 0 {name=lN11g lab=ctr_b}
C {lab_pin.sym} 560 60 0 1 {name=lN11s lab=vdd}
C {lab_pin.sym} 560 30 0 1 {name=lN11b lab=vdd}
C {asap7_nfet.sym} 960 30 0 0 {name=N12 model=nmos_lvt l=20n nfin=4}
T {4 fins, as N26} 1020 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 0 0 1 {name=lN12d lab=xr}
C {lab_pin.sym} 940 30 0 0 {name=lN12g lab=ctr_b}
C {lab_pin.sym} 980 60 0 1 {name=lN12s lab=vss}
C {lab_pin.sym} 980 30 0 1 {name=lN12b lab=vss}
T {SKEW RAMP: ref falling to xf} -320 105 0 0 0.3 0.3 {}
C {asap7_pfet.sym} -300 180 0 0 {name=N13 model=pmos_lvt l=20n nfin=6}
T {6 fins: its current into skw sets the skew step, one unit (0.31 fF) per step} -240 140 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 150 0 1 {name=lN13d lab=skw}
C {lab_pin.sym} -320 180 0 0 {name=lN13g lab=ref}
C {lab_pin.sym} -280 210 0 1 {name=lN13s lab=vdd}
C {lab_pin.sym} -280 180 0 1 {name=lN13b lab=vdd}
C {asap7_nfet.sym} 120 180 0 0 {name=N14 model=nmos_lvt l=20n nfin=12}
T {12 fins: empties skw (up to 80 fF) to well under a mV before rclk; a residue of a few mV at the falling edge made the high codes non-monotonic} 180 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 150 0 1 {name=lN14d lab=skw}
C {lab_pin.sym} 100 180 0 0 {name=lN14g lab=ref}
C {lab_pin.sym} 140 210 0 1 {name=lN14s lab=vss}
C {lab_pin.sym} 140 180 0 1 {name=lN14b lab=vss}
C {asap7_nfet.sym} 540 180 0 0 {name=N15 model=nmos_slvt l=20n nfin=1}
T {1 fin per unit in every bit: equal switch RC, so the binary steps stay equal; slvt passes the rising ramp} 600 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 150 0 1 {name=lN15d lab=skw}
C {lab_pin.sym} 520 180 0 0 {name=lN15g lab=skew0}
C {lab_pin.sym} 560 210 0 1 {name=lN15s lab=scap0}
C {lab_pin.sym} 560 180 0 1 {name=lN15b lab=vss}
C {asap7_nfet.sym} 960 180 0 0 {name=N16 model=nmos_slvt l=20n nfin=2}
T {2 fins for 2 units} 1020 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 150 0 1 {name=lN16d lab=skw}
C {lab_pin.sym} 940 180 0 0 {name=lN16g lab=skew1}
C {lab_pin.sym} 980 210 0 1 {name=lN16s lab=scap1}
C {lab_pin.sym} 980 180 0 1 {name=lN16b lab=vss}
C {asap7_nfet.sym} 1380 180 0 0 {name=N17 model=nmos_slvt l=20n nfin=4}
T {4 fins for 4 units} 1440 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 150 0 1 {name=lN17d lab=skw}
C {lab_pin.sym} 1360 180 0 0 {name=lN17g lab=skew2}
C {lab_pin.sym} 1400 210 0 1 {name=lN17s lab=scap2}
C {lab_pin.sym} 1400 180 0 1 {name=lN17b lab=vss}
C {asap7_nfet.sym} -300 330 0 0 {name=N18 model=nmos_slvt l=20n nfin=8}
T {8 fins for 8 units} -240 290 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 300 0 1 {name=lN18d lab=skw}
C {lab_pin.sym} -320 330 0 0 {name=lN18g lab=skew3}
C {lab_pin.sym} -280 360 0 1 {name=lN18s lab=scap3}
C {lab_pin.sym} -280 330 0 1 {name=lN18b lab=vss}
C {asap7_nfet.sym} 120 330 0 0 {name=N19 model=nmos_slvt l=20n nfin=16}
T {16 fins for 16 units} 180 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 300 0 1 {name=lN19d lab=skw}
C {lab_pin.sym} 100 330 0 0 {name=lN19g lab=skew4}
C {lab_pin.sym} 140 360 0 1 {name=lN19s lab=scap4}
C {lab_pin.sym} 140 330 0 1 {name=lN19b lab=vss}
C {asap7_nfet.sym} 540 330 0 0 {name=N20 model=nmos_slvt l=20n nfin=32}
T {32 fins for 32 units} 600 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 300 0 1 {name=lN20d lab=skw}
C {lab_pin.sym} 520 330 0 0 {name=lN20g lab=skew5}
C {lab_pin.sym} 560 360 0 1 {name=lN20s lab=scap5}
C {lab_pin.sym} 560 330 0 1 {name=lN20b lab=vss}
C {asap7_nfet.sym} 960 330 0 0 {name=N21 model=nmos_slvt l=20n nfin=64}
T {64 fins for 64 units} 1020 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 300 0 1 {name=lN21d lab=skw}
C {lab_pin.sym} 940 330 0 0 {name=lN21g lab=skew6}
C {lab_pin.sym} 980 360 0 1 {name=lN21s lab=scap6}
C {lab_pin.sym} 980 330 0 1 {name=lN21b lab=vss}
C {asap7_nfet.sym} 1380 330 0 0 {name=N22 model=nmos_slvt l=20n nfin=128}
T {128 fins for 128 units} 1440 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 300 0 1 {name=lN22d lab=skw}
C {lab_pin.sym} 1360 330 0 0 {name=lN22g lab=skew7}
C {lab_pin.sym} 1400 360 0 1 {name=lN22s lab=scap7}
C {lab_pin.sym} 1400 330 0 1 {name=lN22b lab=vss}
C {asap7_pfet.sym} -300 480 0 0 {name=N23 model=pmos_lvt l=20n nfin=2}
T {2 fins: squares skw; small, so its gate adds little to the ramp} -240 440 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 450 0 1 {name=lN23d lab=skw_b}
C {lab_pin.sym} -320 480 0 0 {name=lN23g lab=skw}
C {lab_pin.sym} -280 510 0 1 {name=lN23s lab=vdd}
C {lab_pin.sym} -280 480 0 1 {name=lN23b lab=vdd}
C {asap7_nfet.sym} 120 480 0 0 {name=N24 model=nmos_lvt l=20n nfin=2}
T {2 fins, as N23} 180 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 450 0 1 {name=lN24d lab=skw_b}
C {lab_pin.sym} 100 480 0 0 {name=lN24g lab=skw}
C {lab_pin.sym} 140 510 0 1 {name=lN24s lab=vss}
C {lab_pin.sym} 140 480 0 1 {name=lN24b lab=vss}
C {asap7_pfet.sym} 540 480 0 0 {name=N25 model=pmos_lvt l=20n nfin=4}
T {4 fins: x drives the window NAND and y, 14 fins} 600 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 450 0 1 {name=lN25d lab=xf}
C {lab_pin.sym} 520 480 0 0 {name=lN25g lab=skw_b}
C {lab_pin.sym} 560 510 0 1 {name=lN25s lab=vdd}
C {lab_pin.sym} 560 480 0 1 {name=lN25b lab=vdd}
C {asap7_nfet.sym} 960 480 0 0 {name=N26 model=nmos_lvt l=20n nfin=4}
T {4 fins, as N25} 1020 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 450 0 1 {name=lN26d lab=xf}
C {lab_pin.sym} 940 480 0 0 {name=lN26g lab=skw_b}
C {lab_pin.sym} 980 510 0 1 {name=lN26s lab=vss}
C {lab_pin.sym} 980 480 0 1 {name=lN26b lab=vss}
T {WINDOW R; SHARED LEAD RAMP WITH TRIM, W RAMP, PULSE NAND} -320 555 0 0 0.3 0.3 {}
C {asap7_pfet.sym} -300 630 0 0 {name=N31 model=pmos_lvt l=20n nfin=1}
T {minimum: refills y while x is low (2 ns)} -240 590 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 600 0 1 {name=lN31d lab=yr}
C {lab_pin.sym} -320 630 0 0 {name=lN31g lab=xr}
C {lab_pin.sym} -280 660 0 1 {name=lN31s lab=vdd}
C {lab_pin.sym} -280 630 0 1 {name=lN31b lab=vdd}
C {asap7_nfet.sym} 120 630 0 0 {name=N32 model=nmos_lvt l=20n nfin=1}
T {minimum: with Cyr it sets the window, longer than the widest pulse at every corner} 180 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 600 0 1 {name=lN32d lab=yr}
C {lab_pin.sym} 100 630 0 0 {name=lN32g lab=xr}
C {lab_pin.sym} 140 660 0 1 {name=lN32s lab=vss}
C {lab_pin.sym} 140 630 0 1 {name=lN32b lab=vss}
C {asap7_pfet.sym} 540 630 0 0 {name=N33 model=pmos_lvt l=20n nfin=4}
T {4 fins: closes the window (not timed)} 600 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 600 0 1 {name=lN33d lab=sr_b}
C {lab_pin.sym} 520 630 0 0 {name=lN33g lab=xr}
C {lab_pin.sym} 560 660 0 1 {name=lN33s lab=vdd}
C {lab_pin.sym} 560 630 0 1 {name=lN33b lab=vdd}
C {asap7_pfet.sym} 960 630 0 0 {name=N34 model=pmos_lvt l=20n nfin=4}
T {4 fins, as N33} 1020 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 600 0 1 {name=lN34d lab=sr_b}
C {lab_pin.sym} 940 630 0 0 {name=lN34g lab=yr}
C {lab_pin.sym} 980 660 0 1 {name=lN34s lab=vdd}
C {lab_pin.sym} 980 630 0 1 {name=lN34b lab=vdd}
C {asap7_nfet.sym} 1380 630 0 0 {name=N35 model=nmos_lvt l=20n nfin=8}
T {8 fins, x on top: opens the window, which starts smp and, through sm_b, the shared lead ramp} 1440 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 600 0 1 {name=lN35d lab=sr_b}
C {lab_pin.sym} 1360 630 0 0 {name=lN35g lab=xr}
C {lab_pin.sym} 1400 660 0 1 {name=lN35s lab=srm}
C {lab_pin.sym} 1400 630 0 1 {name=lN35b lab=vss}
C {asap7_nfet.sym} -300 780 0 0 {name=N36 model=nmos_lvt l=20n nfin=8}
T {8 fins, as N35} -240 740 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 750 0 1 {name=lN36d lab=srm}
C {lab_pin.sym} -320 780 0 0 {name=lN36g lab=yr}
C {lab_pin.sym} -280 810 0 1 {name=lN36s lab=vss}
C {lab_pin.sym} -280 780 0 1 {name=lN36b lab=vss}
C {asap7_pfet.sym} 120 780 0 0 {name=N37 model=pmos_lvt l=20n nfin=8}
T {8 fins: its current into lead sets the trim step, one unit (0.34 fF) per step; one ramp serves both edges} 180 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 750 0 1 {name=lN37d lab=leadr}
C {lab_pin.sym} 100 780 0 0 {name=lN37g lab=sm_b}
C {lab_pin.sym} 140 810 0 1 {name=lN37s lab=vdd}
C {lab_pin.sym} 140 780 0 1 {name=lN37b lab=vdd}
C {asap7_nfet.sym} 540 780 0 0 {name=N38 model=nmos_lvt l=20n nfin=10}
T {10 fins: empties lead (over 100 fF at code 255) to under a mV in 0.65 ns at ss, well before the falling edge's window, so a trim cap switched at rclk leaves no residue there; more fins slow sm_b and lengthen smp's lead at code 0} 600 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 750 0 1 {name=lN38d lab=leadr}
C {lab_pin.sym} 520 780 0 0 {name=lN38g lab=sm_b}
C {lab_pin.sym} 560 810 0 1 {name=lN38s lab=vss}
C {lab_pin.sym} 560 780 0 1 {name=lN38b lab=vss}
C {asap7_nfet.sym} 960 780 0 0 {name=N39 model=nmos_slvt l=20n nfin=1}
T {1 fin per unit in every bit: equal switch RC; one fin, not two, so the off switches' drains (255 fins) lengthen smp's lead at code 0 less} 1020 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 750 0 1 {name=lN39d lab=leadr}
C {lab_pin.sym} 940 780 0 0 {name=lN39g lab=trim0}
C {lab_pin.sym} 980 810 0 1 {name=lN39s lab=tcr0}
C {lab_pin.sym} 980 780 0 1 {name=lN39b lab=vss}
C {asap7_nfet.sym} 1380 780 0 0 {name=N40 model=nmos_slvt l=20n nfin=2}
T {2 fins for 2 units} 1440 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 750 0 1 {name=lN40d lab=leadr}
C {lab_pin.sym} 1360 780 0 0 {name=lN40g lab=trim1}
C {lab_pin.sym} 1400 810 0 1 {name=lN40s lab=tcr1}
C {lab_pin.sym} 1400 780 0 1 {name=lN40b lab=vss}
C {asap7_nfet.sym} -300 930 0 0 {name=N41 model=nmos_slvt l=20n nfin=4}
T {4 fins for 4 units} -240 890 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 900 0 1 {name=lN41d lab=leadr}
C {lab_pin.sym} -320 930 0 0 {name=lN41g lab=trim2}
C {lab_pin.sym} -280 960 0 1 {name=lN41s lab=tcr2}
C {lab_pin.sym} -280 930 0 1 {name=lN41b lab=vss}
C {asap7_nfet.sym} 120 930 0 0 {name=N42 model=nmos_slvt l=20n nfin=8}
T {8 fins for 8 units} 180 890 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 900 0 1 {name=lN42d lab=leadr}
C {lab_pin.sym} 100 930 0 0 {name=lN42g lab=trim3}
C {lab_pin.sym} 140 960 0 1 {name=lN42s lab=tcr3}
C {lab_pin.sym} 140 930 0 1 {name=lN42b lab=vss}
C {asap7_nfet.sym} 540 930 0 0 {name=N43 model=nmos_slvt l=20n nfin=16}
T {16 fins for 16 units} 600 890 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 900 0 1 {name=lN43d lab=leadr}
C {lab_pin.sym} 520 930 0 0 {name=lN43g lab=trim4}
C {lab_pin.sym} 560 960 0 1 {name=lN43s lab=tcr4}
C {lab_pin.sym} 560 930 0 1 {name=lN43b lab=vss}
C {asap7_nfet.sym} 960 930 0 0 {name=N44 model=nmos_slvt l=20n nfin=32}
T {32 fins for 32 units} 1020 890 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 900 0 1 {name=lN44d lab=leadr}
C {lab_pin.sym} 940 930 0 0 {name=lN44g lab=trim5}
C {lab_pin.sym} 980 960 0 1 {name=lN44s lab=tcr5}
C {lab_pin.sym} 980 930 0 1 {name=lN44b lab=vss}
C {asap7_nfet.sym} 1800 780 0 0 {name=N64 model=nmos_slvt l=20n nfin=64}
T {64 fins for 64 units} 1860 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 750 0 1 {name=lN64d lab=leadr}
C {lab_pin.sym} 1780 780 0 0 {name=lN64g lab=trim6}
C {lab_pin.sym} 1820 810 0 1 {name=lN64s lab=tcr6}
C {lab_pin.sym} 1820 780 0 1 {name=lN64b lab=vss}
C {asap7_nfet.sym} 2220 780 0 0 {name=N65 model=nmos_slvt l=20n nfin=128}
T {128 fins for 128 units} 2280 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 2240 750 0 1 {name=lN65d lab=leadr}
C {lab_pin.sym} 2200 780 0 0 {name=lN65g lab=trim7}
C {lab_pin.sym} 2240 810 0 1 {name=lN65s lab=tcr7}
C {lab_pin.sym} 2240 780 0 1 {name=lN65b lab=vss}
C {asap7_pfet.sym} 1380 930 0 0 {name=N45 model=pmos_lvt l=20n nfin=6}
T {6 fins: squares lead; wider than its load needs, for a small threshold spread over the ramp's slope} 1440 890 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 900 0 1 {name=lN45d lab=leadr_b}
C {lab_pin.sym} 1360 930 0 0 {name=lN45g lab=leadr}
C {lab_pin.sym} 1400 960 0 1 {name=lN45s lab=vdd}
C {lab_pin.sym} 1400 930 0 1 {name=lN45b lab=vdd}
C {asap7_nfet.sym} -300 1080 0 0 {name=N46 model=nmos_lvt l=20n nfin=6}
T {6 fins, as N45} -240 1040 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 1050 0 1 {name=lN46d lab=leadr_b}
C {lab_pin.sym} -320 1080 0 0 {name=lN46g lab=leadr}
C {lab_pin.sym} -280 1110 0 1 {name=lN46s lab=vss}
C {lab_pin.sym} -280 1080 0 1 {name=lN46b lab=vss}
C {asap7_pfet.sym} 120 1080 0 0 {name=N47 model=pmos_lvt l=20n nfin=4}
T {4 fins: lead_sq drives the pulse NAND's 18 fins} 180 1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 1050 0 1 {name=lN47d lab=leadr_sq}
C {lab_pin.sym} 100 1080 0 0 {name=lN47g lab=leadr_b}
C {lab_pin.sym} 140 1110 0 1 {name=lN47s lab=vdd}
C {lab_pin.sym} 140 1080 0 1 {name=lN47b lab=vdd}
C {asap7_nfet.sym} 540 1080 0 0 {name=N48 model=nmos_lvt l=20n nfin=4}
T {4 fins, as N47} 600 1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 1050 0 1 {name=lN48d lab=leadr_sq}
C {lab_pin.sym} 520 1080 0 0 {name=lN48g lab=leadr_b}
C {lab_pin.sym} 560 1110 0 1 {name=lN48s lab=vss}
C {lab_pin.sym} 560 1080 0 1 {name=lN48b lab=vss}
C {asap7_pfet.sym} 960 1080 0 0 {name=N49 model=pmos_lvt l=20n nfin=3}
T {3 fins: its current into w sets the width step, 2.54 fF per 10 ps at tt} 1020 1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 1050 0 1 {name=lN49d lab=wr}
C {lab_pin.sym} 940 1080 0 0 {name=lN49g lab=leadr_b}
C {lab_pin.sym} 980 1110 0 1 {name=lN49s lab=vdd}
C {lab_pin.sym} 980 1080 0 1 {name=lN49b lab=vdd}
C {asap7_nfet.sym} 1380 1080 0 0 {name=N50 model=nmos_lvt l=20n nfin=1}
T {minimum: empties w after the window} 1440 1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 1050 0 1 {name=lN50d lab=wr}
C {lab_pin.sym} 1360 1080 0 0 {name=lN50g lab=leadr_b}
C {lab_pin.sym} 1400 1110 0 1 {name=lN50s lab=vss}
C {lab_pin.sym} 1400 1080 0 1 {name=lN50b lab=vss}
C {asap7_nfet.sym} -300 1230 0 0 {name=N51 model=nmos_slvt l=20n nfin=4}
T {4/8/16 fins for 1/2/4 w units: equal switch RC} -240 1190 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 1200 0 1 {name=lN51d lab=wr}
C {lab_pin.sym} -320 1230 0 0 {name=lN51g lab=w0}
C {lab_pin.sym} -280 1260 0 1 {name=lN51s lab=wcr0}
C {lab_pin.sym} -280 1230 0 1 {name=lN51b lab=vss}
C {asap7_nfet.sym} 120 1230 0 0 {name=N52 model=nmos_slvt l=20n nfin=8}
T {8 fins for 2 units} 180 1190 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 1200 0 1 {name=lN52d lab=wr}
C {lab_pin.sym} 100 1230 0 0 {name=lN52g lab=w1}
C {lab_pin.sym} 140 1260 0 1 {name=lN52s lab=wcr1}
C {lab_pin.sym} 140 1230 0 1 {name=lN52b lab=vss}
C {asap7_nfet.sym} 540 1230 0 0 {name=N53 model=nmos_slvt l=20n nfin=16}
T {16 fins for 4 units} 600 1190 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 1200 0 1 {name=lN53d lab=wr}
C {lab_pin.sym} 520 1230 0 0 {name=lN53g lab=w2}
C {lab_pin.sym} 560 1260 0 1 {name=lN53s lab=wcr2}
C {lab_pin.sym} 560 1230 0 1 {name=lN53b lab=vss}
C {asap7_pfet.sym} 960 1230 0 0 {name=N54 model=pmos_lvt l=20n nfin=4}
T {4 fins: squares w; w_b drives the pulse NAND's 18 fins} 1020 1190 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 1200 0 1 {name=lN54d lab=wr_b}
C {lab_pin.sym} 940 1230 0 0 {name=lN54g lab=wr}
C {lab_pin.sym} 980 1260 0 1 {name=lN54s lab=vdd}
C {lab_pin.sym} 980 1230 0 1 {name=lN54b lab=vdd}
C {asap7_nfet.sym} 1380 1230 0 0 {name=N55 model=nmos_lvt l=20n nfin=4}
T {4 fins, as N54} 1440 1190 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 1200 0 1 {name=lN55d lab=wr_b}
C {lab_pin.sym} 1360 1230 0 0 {name=lN55g lab=wr}
C {lab_pin.sym} 1400 1260 0 1 {name=lN55s lab=vss}
C {lab_pin.sym} 1400 1230 0 1 {name=lN55b lab=vss}
C {asap7_pfet.sym} -300 1380 0 0 {name=N56 model=pmos_lvt l=20n nfin=6}
T {6 fins: lifts pulse_b (40 fins of the output NAND) at the pulse's end} -240 1340 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 1350 0 1 {name=lN56d lab=pr_b}
C {lab_pin.sym} -320 1380 0 0 {name=lN56g lab=leadr_sq}
C {lab_pin.sym} -280 1410 0 1 {name=lN56s lab=vdd}
C {lab_pin.sym} -280 1380 0 1 {name=lN56b lab=vdd}
C {asap7_pfet.sym} 120 1380 0 0 {name=N57 model=pmos_lvt l=20n nfin=6}
T {6 fins: the pulse's end, as N56} 180 1340 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 1350 0 1 {name=lN57d lab=pr_b}
C {lab_pin.sym} 100 1380 0 0 {name=lN57g lab=wr_b}
C {lab_pin.sym} 140 1410 0 1 {name=lN57s lab=vdd}
C {lab_pin.sym} 140 1380 0 1 {name=lN57b lab=vdd}
C {asap7_pfet.sym} 540 1380 0 0 {name=N58 model=pmos_lvt l=20n nfin=1}
T {minimum: holds pr_b high while g is low} 600 1340 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 1350 0 1 {name=lN58d lab=pr_b}
C {lab_pin.sym} 520 1380 0 0 {name=lN58g lab=g}
C {lab_pin.sym} 560 1410 0 1 {name=lN58s lab=vdd}
C {lab_pin.sym} 560 1380 0 1 {name=lN58b lab=vdd}
C {asap7_nfet.sym} 960 1380 0 0 {name=N59 model=nmos_lvt l=20n nfin=12}
T {12 fins in a stack of three: pulls pulse_b down fast at the pulse's start} 1020 1340 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 1350 0 1 {name=lN59d lab=pr_b}
C {lab_pin.sym} 940 1380 0 0 {name=lN59g lab=leadr_sq}
C {lab_pin.sym} 980 1410 0 1 {name=lN59s lab=prm1}
C {lab_pin.sym} 980 1380 0 1 {name=lN59b lab=vss}
C {asap7_nfet.sym} 1380 1380 0 0 {name=N60 model=nmos_lvt l=20n nfin=12}
T {12 fins, as N59} 1440 1340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 1350 0 1 {name=lN60d lab=prm1}
C {lab_pin.sym} 1360 1380 0 0 {name=lN60g lab=wr_b}
C {lab_pin.sym} 1400 1410 0 1 {name=lN60s lab=prm2}
C {lab_pin.sym} 1400 1380 0 1 {name=lN60b lab=vss}
C {asap7_nfet.sym} -300 1530 0 0 {name=N61 model=nmos_lvt l=20n nfin=12}
T {12 fins: the gate g at the bottom; it changes only at ref edges, well before its lead ramp fires} -240 1490 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 1500 0 1 {name=lN61d lab=prm2}
C {lab_pin.sym} -320 1530 0 0 {name=lN61g lab=g}
C {lab_pin.sym} -280 1560 0 1 {name=lN61s lab=vss}
C {lab_pin.sym} -280 1530 0 1 {name=lN61b lab=vss}
C {asap7_pfet.sym} 120 1530 0 0 {name=N62 model=pmos_lvt l=20n nfin=2}
T {2 fins: rclk rises as copy r's window closes, after the widest pulse at every corner} 180 1490 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 1500 0 1 {name=lN62d lab=rclk_b}
C {lab_pin.sym} 100 1530 0 0 {name=lN62g lab=sr_b}
C {lab_pin.sym} 140 1560 0 1 {name=lN62s lab=vdd}
C {lab_pin.sym} 140 1530 0 1 {name=lN62b lab=vdd}
C {asap7_nfet.sym} 540 1530 0 0 {name=N63 model=nmos_lvt l=20n nfin=2}
T {2 fins, as N62} 600 1490 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 1500 0 1 {name=lN63d lab=rclk_b}
C {lab_pin.sym} 520 1530 0 0 {name=lN63g lab=sr_b}
C {lab_pin.sym} 560 1560 0 1 {name=lN63s lab=vss}
C {lab_pin.sym} 560 1530 0 1 {name=lN63b lab=vss}
T {WINDOW F: AS WINDOW R, FROM THE SKEWED COMPLEMENT} -320 1605 0 0 0.3 0.3 {}
C {asap7_pfet.sym} -300 1680 0 0 {name=N71 model=pmos_lvt l=20n nfin=1}
T {as N31} -240 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 1650 0 1 {name=lN71d lab=yf}
C {lab_pin.sym} -320 1680 0 0 {name=lN71g lab=xf}
C {lab_pin.sym} -280 1710 0 1 {name=lN71s lab=vdd}
C {lab_pin.sym} -280 1680 0 1 {name=lN71b lab=vdd}
C {asap7_nfet.sym} 120 1680 0 0 {name=N72 model=nmos_lvt l=20n nfin=1}
T {as N32} 180 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 1650 0 1 {name=lN72d lab=yf}
C {lab_pin.sym} 100 1680 0 0 {name=lN72g lab=xf}
C {lab_pin.sym} 140 1710 0 1 {name=lN72s lab=vss}
C {lab_pin.sym} 140 1680 0 1 {name=lN72b lab=vss}
C {asap7_pfet.sym} 540 1680 0 0 {name=N73 model=pmos_lvt l=20n nfin=4}
T {as N33} 600 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 1650 0 1 {name=lN73d lab=sf_b}
C {lab_pin.sym} 520 1680 0 0 {name=lN73g lab=xf}
C {lab_pin.sym} 560 1710 0 1 {name=lN73s lab=vdd}
C {lab_pin.sym} 560 1680 0 1 {name=lN73b lab=vdd}
C {asap7_pfet.sym} 960 1680 0 0 {name=N74 model=pmos_lvt l=20n nfin=4}
T {as N34} 1020 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 1650 0 1 {name=lN74d lab=sf_b}
C {lab_pin.sym} 940 1680 0 0 {name=lN74g lab=yf}
C {lab_pin.sym} 980 1710 0 1 {name=lN74s lab=vdd}
C {lab_pin.sym} 980 1680 0 1 {name=lN74b lab=vdd}
C {asap7_nfet.sym} 1380 1680 0 0 {name=N75 model=nmos_lvt l=20n nfin=8}
T {as N35} 1440 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 1650 0 1 {name=lN75d lab=sf_b}
C {lab_pin.sym} 1360 1680 0 0 {name=lN75g lab=xf}
C {lab_pin.sym} 1400 1710 0 1 {name=lN75s lab=sfm}
C {lab_pin.sym} 1400 1680 0 1 {name=lN75b lab=vss}
C {asap7_nfet.sym} -300 1830 0 0 {name=N76 model=nmos_lvt l=20n nfin=8}
T {as N36} -240 1790 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 1800 0 1 {name=lN76d lab=sfm}
C {lab_pin.sym} -320 1830 0 0 {name=lN76g lab=yf}
C {lab_pin.sym} -280 1860 0 1 {name=lN76s lab=vss}
C {lab_pin.sym} -280 1830 0 1 {name=lN76b lab=vss}
C {asap7_nfet.sym} 1800 2730 0 0 {name=N132 model=nmos_lvt l=20n nfin=2}
T {2 fins, as N112} 1860 2690 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 2700 0 1 {name=lN132d lab=smp_n}
C {lab_pin.sym} 1780 2730 0 0 {name=lN132g lab=sf_b}
C {lab_pin.sym} 1820 2760 0 1 {name=lN132s lab=smpm2}
C {lab_pin.sym} 1820 2730 0 1 {name=lN132b lab=vss}
C {asap7_nfet.sym} 1800 2880 0 0 {name=N133 model=nmos_lvt l=20n nfin=2}
T {2 fins, as N112} 1860 2840 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 2850 0 1 {name=lN133d lab=smpm2}
C {lab_pin.sym} 1780 2880 0 0 {name=lN133g lab=sr_b}
C {lab_pin.sym} 1820 2910 0 1 {name=lN133s lab=vss}
C {lab_pin.sym} 1820 2880 0 1 {name=lN133b lab=vss}
C {asap7_pfet.sym} 960 2580 0 0 {name=N102 model=pmos_lvt l=20n nfin=2}
T {2 fins: a copy of N62 with its output unused, so both windows carry the same load} 1020 2540 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 2550 0 1 {name=lN102d lab=rclkf_b}
C {lab_pin.sym} 940 2580 0 0 {name=lN102g lab=sf_b}
C {lab_pin.sym} 980 2610 0 1 {name=lN102s lab=vdd}
C {lab_pin.sym} 980 2580 0 1 {name=lN102b lab=vdd}
C {asap7_nfet.sym} 1380 2580 0 0 {name=N103 model=nmos_lvt l=20n nfin=2}
T {2 fins, as N63} 1440 2540 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 2550 0 1 {name=lN103d lab=rclkf_b}
C {lab_pin.sym} 1360 2580 0 0 {name=lN103g lab=sf_b}
C {lab_pin.sym} 1400 2610 0 1 {name=lN103s lab=vss}
C {lab_pin.sym} 1400 2580 0 1 {name=lN103b lab=vss}
T {MERGED WINDOW, OUTPUTS SMP, PULSE, RCLK; PULSE GATE} -320 2655 0 0 0.3 0.3 {}
C {asap7_pfet.sym} -300 2730 0 0 {name=N110 model=pmos_lvt l=20n nfin=4}
T {4 fins: smp_n rises as either window opens; one per edge, in parallel; smp_n is the merged window} -240 2690 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 2700 0 1 {name=lN110d lab=smp_n}
C {lab_pin.sym} -320 2730 0 0 {name=lN110g lab=sr_b}
C {lab_pin.sym} -280 2760 0 1 {name=lN110s lab=vdd}
C {lab_pin.sym} -280 2730 0 1 {name=lN110b lab=vdd}
C {asap7_pfet.sym} 120 2730 0 0 {name=N111 model=pmos_lvt l=20n nfin=4}
T {4 fins, as N110} 180 2690 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 2700 0 1 {name=lN111d lab=smp_n}
C {lab_pin.sym} 100 2730 0 0 {name=lN111g lab=sf_b}
C {lab_pin.sym} 140 2760 0 1 {name=lN111s lab=vdd}
C {lab_pin.sym} 140 2730 0 1 {name=lN111b lab=vdd}
C {asap7_nfet.sym} 540 2730 0 0 {name=N112 model=nmos_lvt l=20n nfin=2}
T {2 fins: two stacks in opposite order (smp_n falls as a window closes, not timed), so both windows see the same load} 600 2690 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 2700 0 1 {name=lN112d lab=smp_n}
C {lab_pin.sym} 520 2730 0 0 {name=lN112g lab=sr_b}
C {lab_pin.sym} 560 2760 0 1 {name=lN112s lab=smpm}
C {lab_pin.sym} 560 2730 0 1 {name=lN112b lab=vss}
C {asap7_nfet.sym} 960 2730 0 0 {name=N113 model=nmos_lvt l=20n nfin=2}
T {2 fins, as N112} 1020 2690 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 2700 0 1 {name=lN113d lab=smpm}
C {lab_pin.sym} 940 2730 0 0 {name=lN113g lab=sf_b}
C {lab_pin.sym} 980 2760 0 1 {name=lN113s lab=vss}
C {lab_pin.sym} 980 2730 0 1 {name=lN113b lab=vss}
C {asap7_pfet.sym} 1380 2730 0 0 {name=N114 model=pmos_lvt l=20n nfin=16}
T {16 fins: lifts the 96-fin injection gate plus 1 fF wire (about 8 fF) in a few ps} 1440 2690 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 2700 0 1 {name=lN114d lab=pulse}
C {lab_pin.sym} 1360 2730 0 0 {name=lN114g lab=pr_b}
C {lab_pin.sym} 1400 2760 0 1 {name=lN114s lab=vdd}
C {lab_pin.sym} 1400 2730 0 1 {name=lN114b lab=vdd}
C {asap7_nfet.sym} 120 2880 0 0 {name=N116 model=nmos_lvt l=20n nfin=8}
T {8 fins: ends the pulse into the injection gate (about 8 fF) as fast as N114 starts it} 180 2840 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 2850 0 1 {name=lN116d lab=pulse}
C {lab_pin.sym} 100 2880 0 0 {name=lN116g lab=pr_b}
C {lab_pin.sym} 140 2910 0 1 {name=lN116s lab=vss}
C {lab_pin.sym} 140 2880 0 1 {name=lN116b lab=vss}
C {asap7_pfet.sym} 960 2880 0 0 {name=N140 model=pmos_lvt l=20n nfin=4}
T {4 fins: lifts sm_b as the merged window closes, turning on N38 (not timed)} 1020 2840 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 2850 0 1 {name=lN140d lab=sm_b}
C {lab_pin.sym} 940 2880 0 0 {name=lN140g lab=smp_n}
C {lab_pin.sym} 980 2910 0 1 {name=lN140s lab=vdd}
C {lab_pin.sym} 980 2880 0 1 {name=lN140b lab=vdd}
C {asap7_nfet.sym} 1380 2880 0 0 {name=N141 model=nmos_lvt l=20n nfin=16}
T {16 fins: drops sm_b (N37 and N38, 18 fins) fast as either window opens, so the ramp starts soon after smp (about 5 ps off smp's lead at code 0 against 4 fins, tt)} 1440 2840 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 2850 0 1 {name=lN141d lab=sm_b}
C {lab_pin.sym} 1360 2880 0 0 {name=lN141g lab=smp_n}
C {lab_pin.sym} 1400 2910 0 1 {name=lN141s lab=vss}
C {lab_pin.sym} 1400 2880 0 1 {name=lN141b lab=vss}
C {asap7_pfet.sym} 540 3030 0 0 {name=N122 model=pmos_lvt l=20n nfin=2}
T {2 fins: g = en and (rise or dual); g follows rise within a few gates, long before its lead ramp fires} 600 2990 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 3000 0 1 {name=lN122d lab=g_b}
C {lab_pin.sym} 520 3030 0 0 {name=lN122g lab=en}
C {lab_pin.sym} 560 3060 0 1 {name=lN122s lab=vdd}
C {lab_pin.sym} 560 3030 0 1 {name=lN122b lab=vdd}
C {asap7_pfet.sym} 960 3030 0 0 {name=N123 model=pmos_lvt l=20n nfin=2}
T {2 fins, rise above dual} 1020 2990 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 3000 0 1 {name=lN123d lab=gpm}
C {lab_pin.sym} 940 3030 0 0 {name=lN123g lab=rise}
C {lab_pin.sym} 980 3060 0 1 {name=lN123s lab=vdd}
C {lab_pin.sym} 980 3030 0 1 {name=lN123b lab=vdd}
C {asap7_pfet.sym} -300 2880 0 0 {name=N115 model=pmos_lvt l=20n nfin=2}
T {2 fins, as N123} -240 2840 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 2850 0 1 {name=lN115d lab=g_b}
C {lab_pin.sym} -320 2880 0 0 {name=lN115g lab=dual}
C {lab_pin.sym} -280 2910 0 1 {name=lN115s lab=gpm}
C {lab_pin.sym} -280 2880 0 1 {name=lN115b lab=vdd}
C {asap7_nfet.sym} 1380 3030 0 0 {name=N124 model=nmos_lvt l=20n nfin=2}
T {2 fins, en on top} 1440 2990 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 3000 0 1 {name=lN124d lab=g_b}
C {lab_pin.sym} 1360 3030 0 0 {name=lN124g lab=en}
C {lab_pin.sym} 1400 3060 0 1 {name=lN124s lab=gm}
C {lab_pin.sym} 1400 3030 0 1 {name=lN124b lab=vss}
C {asap7_nfet.sym} -300 3180 0 0 {name=N125 model=nmos_lvt l=20n nfin=2}
T {2 fins} -240 3140 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 3150 0 1 {name=lN125d lab=gm}
C {lab_pin.sym} -320 3180 0 0 {name=lN125g lab=rise}
C {lab_pin.sym} -280 3210 0 1 {name=lN125s lab=vss}
C {lab_pin.sym} -280 3180 0 1 {name=lN125b lab=vss}
C {asap7_nfet.sym} 540 2880 0 0 {name=N117 model=nmos_lvt l=20n nfin=2}
T {2 fins} 600 2840 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 2850 0 1 {name=lN117d lab=gm}
C {lab_pin.sym} 520 2880 0 0 {name=lN117g lab=dual}
C {lab_pin.sym} 560 2910 0 1 {name=lN117s lab=vss}
C {lab_pin.sym} 560 2880 0 1 {name=lN117b lab=vss}
C {asap7_pfet.sym} 120 3180 0 0 {name=N126 model=pmos_lvt l=20n nfin=2}
T {2 fins: g drives the pulse stack's 12-fin gate} 180 3140 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 3150 0 1 {name=lN126d lab=g}
C {lab_pin.sym} 100 3180 0 0 {name=lN126g lab=g_b}
C {lab_pin.sym} 140 3210 0 1 {name=lN126s lab=vdd}
C {lab_pin.sym} 140 3180 0 1 {name=lN126b lab=vdd}
C {asap7_nfet.sym} 540 3180 0 0 {name=N127 model=nmos_lvt l=20n nfin=2}
T {2 fins, as N126} 600 3140 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 3150 0 1 {name=lN127d lab=g}
C {lab_pin.sym} 520 3180 0 0 {name=lN127g lab=g_b}
C {lab_pin.sym} 560 3210 0 1 {name=lN127s lab=vss}
C {lab_pin.sym} 560 3180 0 1 {name=lN127b lab=vss}
C {asap7_pfet.sym} -300 3030 0 0 {name=N120 model=pmos_lvt l=20n nfin=4}
T {4 fins: the logic's register clock, 2 fF plus 1 fF wire} -240 2990 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 3000 0 1 {name=lN120d lab=rclk}
C {lab_pin.sym} -320 3030 0 0 {name=lN120g lab=rclk_b}
C {lab_pin.sym} -280 3060 0 1 {name=lN120s lab=vdd}
C {lab_pin.sym} -280 3030 0 1 {name=lN120b lab=vdd}
C {asap7_nfet.sym} 120 3030 0 0 {name=N121 model=nmos_lvt l=20n nfin=4}
T {4 fins, as N120} 180 2990 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 3000 0 1 {name=lN121d lab=rclk}
C {lab_pin.sym} 100 3030 0 0 {name=lN121g lab=rclk_b}
C {lab_pin.sym} 140 3060 0 1 {name=lN121s lab=vss}
C {lab_pin.sym} 140 3030 0 1 {name=lN121b lab=vss}
C {asap7_pfet.sym} 960 3180 0 0 {name=N128 model=pmos_lvt l=20n nfin=4}
T {4 fins: two inverters after the smp NAND give smp the pulse path's gate count, so the null drifts less with temperature and smp leads the pulse by less} 1020 3140 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 3150 0 1 {name=lN128d lab=smp_b}
C {lab_pin.sym} 940 3180 0 0 {name=lN128g lab=smp_n}
C {lab_pin.sym} 980 3210 0 1 {name=lN128s lab=vdd}
C {lab_pin.sym} 980 3180 0 1 {name=lN128b lab=vdd}
C {asap7_nfet.sym} 1380 3180 0 0 {name=N129 model=nmos_lvt l=20n nfin=4}
T {4 fins, as N128} 1440 3140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 3150 0 1 {name=lN129d lab=smp_b}
C {lab_pin.sym} 1360 3180 0 0 {name=lN129g lab=smp_n}
C {lab_pin.sym} 1400 3210 0 1 {name=lN129s lab=vss}
C {lab_pin.sym} 1400 3180 0 1 {name=lN129b lab=vss}
C {asap7_pfet.sym} 1800 3030 0 0 {name=N130 model=pmos_lvt l=20n nfin=8}
T {8 fins: smp's rising edge into the StrongARM clocks (35 fins of gate, 1 fF wire)} 1860 2990 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 3000 0 1 {name=lN130d lab=smp}
C {lab_pin.sym} 1780 3030 0 0 {name=lN130g lab=smp_b}
C {lab_pin.sym} 1820 3060 0 1 {name=lN130s lab=vdd}
C {lab_pin.sym} 1820 3030 0 1 {name=lN130b lab=vdd}
C {asap7_nfet.sym} 1800 3180 0 0 {name=N131 model=nmos_lvt l=20n nfin=8}
T {8 fins, as N130} 1860 3140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 3150 0 1 {name=lN131d lab=smp}
C {lab_pin.sym} 1780 3180 0 0 {name=lN131g lab=smp_b}
C {lab_pin.sym} 1820 3210 0 1 {name=lN131s lab=vss}
C {lab_pin.sym} 1820 3180 0 1 {name=lN131b lab=vss}
T {CAPACITORS: STEPS AND RAMPS, EACH WITH ITS OWN 0.15 FF WIRE} -320 3255 0 0 0.3 0.3 {}
C {capa.sym} -300 3330 0 0 {name=C1 m=1 value="\{(39.53f+0.15f*wire_scale)*cap_scale\}" footprint=1206 device="ideal capacitor"}
T {128 skew units, as C9} -270 3290 0 0 0.15 0.15 {}
C {lab_pin.sym} -300 3300 0 1 {name=lC1a lab=ccap}
C {lab_pin.sym} -300 3360 0 1 {name=lC1b lab=vss}
C {capa.sym} 120 3330 0 0 {name=C2 m=1 value="\{(0.16f+0.15f*wire_scale)*cap_scale\}" footprint=1206 device="ideal capacitor"}
T {skew unit 0.31 fF (wire included): about 0.6 ps at tt, under 1 ps at ss} 150 3290 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 3300 0 1 {name=lC2a lab=scap0}
C {lab_pin.sym} 120 3360 0 1 {name=lC2b lab=vss}
C {capa.sym} 540 3330 0 0 {name=C3 m=1 value="\{(0.47f+0.15f*wire_scale)*cap_scale\}" footprint=1206 device="ideal capacitor"}
T {2 skew units} 570 3290 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 3300 0 1 {name=lC3a lab=scap1}
C {lab_pin.sym} 540 3360 0 1 {name=lC3b lab=vss}
C {capa.sym} 960 3330 0 0 {name=C4 m=1 value="\{(1.09f+0.15f*wire_scale)*cap_scale\}" footprint=1206 device="ideal capacitor"}
T {4 skew units} 990 3290 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 3300 0 1 {name=lC4a lab=scap2}
C {lab_pin.sym} 960 3360 0 1 {name=lC4b lab=vss}
C {capa.sym} 1380 3330 0 0 {name=C5 m=1 value="\{(2.33f+0.15f*wire_scale)*cap_scale\}" footprint=1206 device="ideal capacitor"}
T {8 skew units} 1410 3290 0 0 0.15 0.15 {}
C {lab_pin.sym} 1380 3300 0 1 {name=lC5a lab=scap3}
C {lab_pin.sym} 1380 3360 0 1 {name=lC5b lab=vss}
C {capa.sym} -300 3480 0 0 {name=C6 m=1 value="\{(4.81f+0.15f*wire_scale)*cap_scale\}" footprint=1206 device="ideal capacitor"}
T {16 skew units} -270 3440 0 0 0.15 0.15 {}
C {lab_pin.sym} -300 3450 0 1 {name=lC6a lab=scap4}
C {lab_pin.sym} -300 3510 0 1 {name=lC6b lab=vss}
C {capa.sym} 120 3480 0 0 {name=C7 m=1 value="\{(9.77f+0.15f*wire_scale)*cap_scale\}" footprint=1206 device="ideal capacitor"}
T {32 skew units} 150 3440 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 3450 0 1 {name=lC7a lab=scap5}
C {lab_pin.sym} 120 3510 0 1 {name=lC7b lab=vss}
C {capa.sym} 540 3480 0 0 {name=C8 m=1 value="\{(19.69f+0.15f*wire_scale)*cap_scale\}" footprint=1206 device="ideal capacitor"}
T {64 skew units} 570 3440 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 3450 0 1 {name=lC8a lab=scap6}
C {lab_pin.sym} 540 3510 0 1 {name=lC8b lab=vss}
C {capa.sym} 960 3480 0 0 {name=C9 m=1 value="\{(39.53f+0.15f*wire_scale)*cap_scale\}" footprint=1206 device="ideal capacitor"}
T {128 skew units} 990 3440 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 3450 0 1 {name=lC9a lab=scap7}
C {lab_pin.sym} 960 3510 0 1 {name=lC9b lab=vss}
C {capa.sym} 1380 3480 0 0 {name=C10 m=1 value="\{(30f+0.15f*wire_scale)*cap_scale\}" footprint=1206 device="ideal capacitor"}
T {30 fF on 1 fin: copy r's window, about 0.4 ns at tt} 1410 3440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1380 3450 0 1 {name=lC10a lab=yr}
C {lab_pin.sym} 1380 3510 0 1 {name=lC10b lab=vss}
C {capa.sym} -300 3630 0 0 {name=C11 m=1 value="\{(30f+0.15f*wire_scale)*cap_scale\}" footprint=1206 device="ideal capacitor"}
T {as C10, copy f} -270 3590 0 0 0.15 0.15 {}
C {lab_pin.sym} -300 3600 0 1 {name=lC11a lab=yf}
C {lab_pin.sym} -300 3660 0 1 {name=lC11b lab=vss}
C {capa.sym} 120 3630 0 0 {name=C12 m=1 value="\{(0.19f+0.15f*wire_scale)*cap_scale\}" footprint=1206 device="ideal capacitor"}
T {trim unit 0.34 fF (wire included): about 0.5 ps at tt, 0.32 ps at ff (255 units, over 75 ps) and 0.8 ps at ss} 150 3590 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 3600 0 1 {name=lC12a lab=tcr0}
C {lab_pin.sym} 120 3660 0 1 {name=lC12b lab=vss}
C {capa.sym} 540 3630 0 0 {name=C13 m=1 value="\{(0.53f+0.15f*wire_scale)*cap_scale\}" footprint=1206 device="ideal capacitor"}
T {2 trim units} 570 3590 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 3600 0 1 {name=lC13a lab=tcr1}
C {lab_pin.sym} 540 3660 0 1 {name=lC13b lab=vss}
C {capa.sym} 960 3630 0 0 {name=C14 m=1 value="\{(1.21f+0.15f*wire_scale)*cap_scale\}" footprint=1206 device="ideal capacitor"}
T {4 trim units} 990 3590 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 3600 0 1 {name=lC14a lab=tcr2}
C {lab_pin.sym} 960 3660 0 1 {name=lC14b lab=vss}
C {capa.sym} 1380 3630 0 0 {name=C15 m=1 value="\{(2.57f+0.15f*wire_scale)*cap_scale\}" footprint=1206 device="ideal capacitor"}
T {8 trim units} 1410 3590 0 0 0.15 0.15 {}
C {lab_pin.sym} 1380 3600 0 1 {name=lC15a lab=tcr3}
C {lab_pin.sym} 1380 3660 0 1 {name=lC15b lab=vss}
C {capa.sym} -300 3780 0 0 {name=C16 m=1 value="\{(5.29f+0.15f*wire_scale)*cap_scale\}" footprint=1206 device="ideal capacitor"}
T {16 trim units} -270 3740 0 0 0.15 0.15 {}
C {lab_pin.sym} -300 3750 0 1 {name=lC16a lab=tcr4}
C {lab_pin.sym} -300 3810 0 1 {name=lC16b lab=vss}
C {capa.sym} 120 3780 0 0 {name=C17 m=1 value="\{(10.73f+0.15f*wire_scale)*cap_scale\}" footprint=1206 device="ideal capacitor"}
T {32 trim units} 150 3740 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 3750 0 1 {name=lC17a lab=tcr5}
C {lab_pin.sym} 120 3810 0 1 {name=lC17b lab=vss}
C {capa.sym} 540 3780 0 0 {name=C18 m=1 value="\{(21.61f+0.15f*wire_scale)*cap_scale\}" footprint=1206 device="ideal capacitor"}
T {64 trim units} 570 3740 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 3750 0 1 {name=lC18a lab=tcr6}
C {lab_pin.sym} 540 3810 0 1 {name=lC18b lab=vss}
C {capa.sym} 960 3780 0 0 {name=C19 m=1 value="\{(43.37f+0.15f*wire_scale)*cap_scale\}" footprint=1206 device="ideal capacitor"}
T {128 trim units} 990 3740 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 3750 0 1 {name=lC19a lab=tcr7}
C {lab_pin.sym} 960 3810 0 1 {name=lC19b lab=vss}
C {capa.sym} 960 3930 0 0 {name=C24 m=1 value="\{(2.39f+0.15f*wire_scale)*cap_scale\}" footprint=1206 device="ideal capacitor"}
T {w step: 2.54 fF with wire, 10 ps at tt} 990 3890 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 3900 0 1 {name=lC24a lab=wcr0}
C {lab_pin.sym} 960 3960 0 1 {name=lC24b lab=vss}
C {capa.sym} 1380 3930 0 0 {name=C25 m=1 value="\{(4.92f+0.15f*wire_scale)*cap_scale\}" footprint=1206 device="ideal capacitor"}
T {two w steps} 1410 3890 0 0 0.15 0.15 {}
C {lab_pin.sym} 1380 3900 0 1 {name=lC25a lab=wcr1}
C {lab_pin.sym} 1380 3960 0 1 {name=lC25b lab=vss}
C {capa.sym} -300 4080 0 0 {name=C26 m=1 value="\{(9.99f+0.15f*wire_scale)*cap_scale\}" footprint=1206 device="ideal capacitor"}
T {four w steps} -270 4040 0 0 0.15 0.15 {}
C {lab_pin.sym} -300 4050 0 1 {name=lC26a lab=wcr2}
C {lab_pin.sym} -300 4110 0 1 {name=lC26b lab=vss}
C {capa.sym} 120 4080 0 0 {name=C27 m=1 value="\{(4.0f+0.15f*wire_scale)*cap_scale\}" footprint=1206 device="ideal capacitor"}
T {4.0 fF fixed: with the switches' drains, sets the narrowest pulse to about 20 ps at tt} 150 4040 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 4050 0 1 {name=lC27a lab=wr}
C {lab_pin.sym} 120 4110 0 1 {name=lC27b lab=vss}
T {LOCAL WIRE, 0.15 FF ON EACH OTHER NET} -320 4305 0 0 0.3 0.3 {}
C {capa.sym} -300 4380 0 0 {name=Cw_ref_b m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
C {lab_pin.sym} -300 4350 0 1 {name=lCw1a lab=ref_b}
C {lab_pin.sym} -300 4410 0 1 {name=lCw1b lab=vss}
C {capa.sym} -200 4380 0 0 {name=Cw_ctr m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
C {lab_pin.sym} -200 4350 0 1 {name=lCw2a lab=ctr}
C {lab_pin.sym} -200 4410 0 1 {name=lCw2b lab=vss}
C {capa.sym} -100 4380 0 0 {name=Cw_cdum m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
C {lab_pin.sym} -100 4350 0 1 {name=lCw3a lab=cdum}
C {lab_pin.sym} -100 4410 0 1 {name=lCw3b lab=vss}
C {capa.sym} 0 4380 0 0 {name=Cw_ctr_b m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
C {lab_pin.sym} 0 4350 0 1 {name=lCw4a lab=ctr_b}
C {lab_pin.sym} 0 4410 0 1 {name=lCw4b lab=vss}
C {capa.sym} 100 4380 0 0 {name=Cw_xr m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
C {lab_pin.sym} 100 4350 0 1 {name=lCw5a lab=xr}
C {lab_pin.sym} 100 4410 0 1 {name=lCw5b lab=vss}
C {capa.sym} 200 4380 0 0 {name=Cw_skw m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
C {lab_pin.sym} 200 4350 0 1 {name=lCw6a lab=skw}
C {lab_pin.sym} 200 4410 0 1 {name=lCw6b lab=vss}
C {capa.sym} 300 4380 0 0 {name=Cw_skw_b m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
C {lab_pin.sym} 300 4350 0 1 {name=lCw7a lab=skw_b}
C {lab_pin.sym} 300 4410 0 1 {name=lCw7b lab=vss}
C {capa.sym} 400 4380 0 0 {name=Cw_xf m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
C {lab_pin.sym} 400 4350 0 1 {name=lCw8a lab=xf}
C {lab_pin.sym} 400 4410 0 1 {name=lCw8b lab=vss}
C {capa.sym} 500 4380 0 0 {name=Cw_sr_b m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
C {lab_pin.sym} 500 4350 0 1 {name=lCw9a lab=sr_b}
C {lab_pin.sym} 500 4410 0 1 {name=lCw9b lab=vss}
C {capa.sym} 600 4380 0 0 {name=Cw_srm m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
C {lab_pin.sym} 600 4350 0 1 {name=lCw10a lab=srm}
C {lab_pin.sym} 600 4410 0 1 {name=lCw10b lab=vss}
C {capa.sym} 700 4380 0 0 {name=Cw_leadr m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
C {lab_pin.sym} 700 4350 0 1 {name=lCw11a lab=leadr}
C {lab_pin.sym} 700 4410 0 1 {name=lCw11b lab=vss}
C {capa.sym} 800 4380 0 0 {name=Cw_leadr_b m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
C {lab_pin.sym} 800 4350 0 1 {name=lCw12a lab=leadr_b}
C {lab_pin.sym} 800 4410 0 1 {name=lCw12b lab=vss}
C {capa.sym} 900 4380 0 0 {name=Cw_leadr_sq m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
C {lab_pin.sym} 900 4350 0 1 {name=lCw13a lab=leadr_sq}
C {lab_pin.sym} 900 4410 0 1 {name=lCw13b lab=vss}
C {capa.sym} 1000 4380 0 0 {name=Cw_wr_b m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
C {lab_pin.sym} 1000 4350 0 1 {name=lCw14a lab=wr_b}
C {lab_pin.sym} 1000 4410 0 1 {name=lCw14b lab=vss}
C {capa.sym} 1100 4380 0 0 {name=Cw_pr_b m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
C {lab_pin.sym} 1100 4350 0 1 {name=lCw15a lab=pr_b}
C {lab_pin.sym} 1100 4410 0 1 {name=lCw15b lab=vss}
C {capa.sym} 1200 4380 0 0 {name=Cw_prm1 m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
C {lab_pin.sym} 1200 4350 0 1 {name=lCw16a lab=prm1}
C {lab_pin.sym} 1200 4410 0 1 {name=lCw16b lab=vss}
C {capa.sym} 1300 4380 0 0 {name=Cw_prm2 m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
C {lab_pin.sym} 1300 4350 0 1 {name=lCw17a lab=prm2}
C {lab_pin.sym} 1300 4410 0 1 {name=lCw17b lab=vss}
C {capa.sym} 1400 4380 0 0 {name=Cw_rclk_b m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
C {lab_pin.sym} 1400 4350 0 1 {name=lCw18a lab=rclk_b}
C {lab_pin.sym} 1400 4410 0 1 {name=lCw18b lab=vss}
C {capa.sym} -300 4530 0 0 {name=Cw_sf_b m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
C {lab_pin.sym} -300 4500 0 1 {name=lCw19a lab=sf_b}
C {lab_pin.sym} -300 4560 0 1 {name=lCw19b lab=vss}
C {capa.sym} -200 4530 0 0 {name=Cw_sfm m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
C {lab_pin.sym} -200 4500 0 1 {name=lCw20a lab=sfm}
C {lab_pin.sym} -200 4560 0 1 {name=lCw20b lab=vss}
C {capa.sym} -100 4530 0 0 {name=Cw_sm_b m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
C {lab_pin.sym} -100 4500 0 1 {name=lCw21a lab=sm_b}
C {lab_pin.sym} -100 4560 0 1 {name=lCw21b lab=vss}
C {capa.sym} 0 4530 0 0 {name=Cw_gpm m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
C {lab_pin.sym} 0 4500 0 1 {name=lCw22a lab=gpm}
C {lab_pin.sym} 0 4560 0 1 {name=lCw22b lab=vss}
C {capa.sym} 600 4530 0 0 {name=Cw_smpm m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
C {lab_pin.sym} 600 4500 0 1 {name=lCw28a lab=smpm}
C {lab_pin.sym} 600 4560 0 1 {name=lCw28b lab=vss}
C {capa.sym} 900 4530 0 0 {name=Cw_g_b m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
C {lab_pin.sym} 900 4500 0 1 {name=lCw31a lab=g_b}
C {lab_pin.sym} 900 4560 0 1 {name=lCw31b lab=vss}
C {capa.sym} 1000 4530 0 0 {name=Cw_gm m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
C {lab_pin.sym} 1000 4500 0 1 {name=lCw32a lab=gm}
C {lab_pin.sym} 1000 4560 0 1 {name=lCw32b lab=vss}
C {capa.sym} 1100 4530 0 0 {name=Cw_g m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
C {lab_pin.sym} 1100 4500 0 1 {name=lCw33a lab=g}
C {lab_pin.sym} 1100 4560 0 1 {name=lCw33b lab=vss}
C {capa.sym} 1200 4530 0 0 {name=Cw_smp_n m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
C {lab_pin.sym} 1200 4500 0 1 {name=lCw34a lab=smp_n}
C {lab_pin.sym} 1200 4560 0 1 {name=lCw34b lab=vss}
C {capa.sym} 1300 4530 0 0 {name=Cw_smp_b m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
C {lab_pin.sym} 1300 4500 0 1 {name=lCw35a lab=smp_b}
C {lab_pin.sym} 1300 4560 0 1 {name=lCw35b lab=vss}
C {capa.sym} 1400 4530 0 0 {name=Cw_smpm2 m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
C {lab_pin.sym} 1400 4500 0 1 {name=lCw36a lab=smpm2}
C {lab_pin.sym} 1400 4560 0 1 {name=lCw36b lab=vss}
C {capa.sym} 1500 4530 0 0 {name=Cw_rclkf_b m=1 value="\{(0.6f+0.15f*wire_scale)*cap_scale\}" footprint=1206 device="ideal capacitor"}
T {0.6 fF for the 8 fins of rclk's inverter, as on rclk_b} 1530 4490 0 0 0.15 0.15 {}
C {lab_pin.sym} 1500 4500 0 1 {name=lCw37a lab=rclkf_b}
C {lab_pin.sym} 1500 4560 0 1 {name=lCw37b lab=vss}
