v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {fineunit: one bit of the fine digitally controlled load on one ring node. cf joins the node to x; the switch
grounds x when en is high, so the node sees cf; when en is low x floats and the node sees cf in series with
everything on x (cp, the 0.15 fF wire load, the switch drain), so the step is cf^2/(cf+cp_total), a few aF for
the least bit. The parasitic on x is ideal capacitance (cp and the wire load, both times cap_scale) with the
switch drain under 7 % of it, so a bit's weight follows the corners with the ring's other ideal caps.
Bits are exact scaled copies (cf, cp and nfin times 2^b, the ring adding the wire-load compensation to cp),
so every bit has the same divider ratio and the same R*C and the weights stay binary at every corner.
No pull-down on x: x swings about 60 mV and rests near vss on the switch's own leakage. The switch is rvt:
where x dips below vss an off switch conducts a little, and with slvt's leakage that was enough to make the
off load drift for tens of ns after a code change; rvt's is two decades lower.} -600 -380 0 0 0.25 0.25 {}
C {iopin.sym} -600 -160 0 0 {name=p1 lab=node}
C {ipin.sym} -600 -140 0 0 {name=p2 lab=en}
C {iopin.sym} -600 -120 0 0 {name=p3 lab=vss}
C {code_shown.sym} -600 -60 0 0 {name=PARAMS only_toplevel=false value=".param cf=0.02f cp=0.05f nfin=1"}
T {series capacitor} -340 -195 0 0 0.3 0.3 {}
C {capa.sym} -300 -120 0 0 {name=C1 m=1 value=\{cf*cap_scale\}}
T {cf: ideal, times cap_scale; 0.024 fF for the least bit} -240 -140 0 0 0.15 0.15 {}
C {lab_pin.sym} -300 -150 0 0 {name=l1 lab=node}
C {lab_pin.sym} -300 -90 0 0 {name=l2 lab=x}
T {switch} 60 -195 0 0 0.3 0.3 {}
C {asap7_nfet.sym} 100 -120 0 0 {name=N1 model=nmos_rvt l=20n nfin=nfin}
T {nfin fins (1 for the least bit), rvt: R*(cf+cp) about 1.5 ps; 20 nm, so turning off puts little charge on x} 160 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 -150 0 1 {name=l3 lab=x}
C {lab_pin.sym} 80 -120 0 0 {name=l4 lab=en}
C {lab_pin.sym} 120 -90 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 120 -120 0 1 {name=l6 lab=vss}
T {divider capacitor and wire load on x} -340 45 0 0 0.3 0.3 {}
C {capa.sym} -300 120 0 0 {name=C2 m=1 value=\{cp*cap_scale\}}
T {cp: ideal, times cap_scale; sets the step with cf} -240 100 0 0 0.15 0.15 {}
C {lab_pin.sym} -300 90 0 0 {name=l7 lab=x}
C {lab_pin.sym} -300 150 0 0 {name=l8 lab=vss}
C {capa.sym} 100 120 0 0 {name=C3 m=1 value=\{0.15f*cap_scale*wire_scale\}}
T {0.15 fF wire load on the local net x} 160 100 0 0 0.15 0.15 {}
C {lab_pin.sym} 100 90 0 0 {name=l9 lab=x}
C {lab_pin.sym} 100 150 0 0 {name=l10 lab=vss}
