v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {refbuf: squares the 250 MHz reference (rail to rail, edges up to 100 ps 10-90 %) into sharp CMOS edges.
Two inverters, non-inverting. On the slow input edge the first stage's channel noise, integrated on ref_inv
while it crosses, is the jitter source: timing jitter falls as (gm * C)^(-1/4) of that stage and as the
input slope^(-3/4). The first stage is therefore wide and loaded on purpose; the second is sized so that
its own noise on the ref_inv ramp stays the smaller term (benches: refbuf_timing, refbuf_jitter).} -600 -300 0 0 0.25 0.25 {}
C {ipin.sym} -600 -160 0 0 {name=p1 lab=ref_in}
C {opin.sym} -600 -140 0 0 {name=p2 lab=ref_out}
C {iopin.sym} -600 -120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -600 -100 0 0 {name=p4 lab=vss}
T {first stage: slow input edge} -320 -195 0 0 0.3 0.3 {}
T {second stage: ref_out} -320 -45 0 0 0.3 0.3 {}
T {ref_inv load} -320 105 0 0 0.3 0.3 {}
C {asap7_pfet.sym} -300 -120 0 0 {name=N1 model=pmos_lvt l=20n nfin=192}
T {192 fins: the slow-edge noise source; jitter ~ (gm*C)^-1/4, so width buys it slowly (27 fs rms at tt with C1)} -240 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 -150 0 1 {name=l1 lab=ref_inv}
C {lab_pin.sym} -320 -120 0 0 {name=l2 lab=ref_in}
C {lab_pin.sym} -280 -90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -280 -120 0 1 {name=l4 lab=vdd}
C {asap7_nfet.sym} 120 -120 0 0 {name=N2 model=nmos_lvt l=20n nfin=192}
T {192 fins, as N1: equal drive per fin puts the trip point near vdd/2; 20 nm, flicker is under 1 fs here} 180 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 -150 0 1 {name=l5 lab=ref_inv}
C {lab_pin.sym} 100 -120 0 0 {name=l6 lab=ref_in}
C {lab_pin.sym} 140 -90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 140 -120 0 1 {name=l8 lab=vss}
C {asap7_pfet.sym} -300 30 0 0 {name=N3 model=pmos_lvt l=20n nfin=48}
T {48 fins: its noise on the ref_inv ramp is the second term (about 16 fs); drives pulsegen's ref and 1 fF wire with sharp edges} -240 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 0 0 1 {name=l9 lab=ref_out}
C {lab_pin.sym} -320 30 0 0 {name=l10 lab=ref_inv}
C {lab_pin.sym} -280 60 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} -280 30 0 1 {name=l12 lab=vdd}
C {asap7_nfet.sym} 120 30 0 0 {name=N4 model=nmos_lvt l=20n nfin=48}
T {48 fins, as N3} 180 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 0 0 1 {name=l13 lab=ref_out}
C {lab_pin.sym} 100 30 0 0 {name=l14 lab=ref_inv}
C {lab_pin.sym} 140 60 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 140 30 0 1 {name=l16 lab=vss}
C {capa.sym} -300 180 0 0 {name=C1 m=1 value="\{40f*cap_scale\}" footprint=1206 device="ideal capacitor"}
T {40 fF: a longer crossing averages N1/N2's noise (jitter ~ C^-1/4); more slows ref_inv and moves the noise into N3/N4} -270 140 0 0 0.15 0.15 {}
C {lab_pin.sym} -300 150 0 1 {name=l17 lab=ref_inv}
C {lab_pin.sym} -300 210 0 1 {name=l18 lab=vss}
C {capa.sym} 120 180 0 0 {name=C2 m=1 value="\{0.15f*cap_scale*wire_scale\}" footprint=1206 device="ideal capacitor"}
T {local wire} 150 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 150 0 1 {name=l19 lab=ref_inv}
C {lab_pin.sym} 120 210 0 1 {name=l20 lab=vss}
