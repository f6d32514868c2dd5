v {xschem version=3.4.6 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 460 80 460 {}
L 4 -80 -20 -80 460 {}
L 4 80 -20 80 460 {}
T {@symname} -60 -45 0 0 0.3 0.3 {}
T {@name} -60 465 0 0 0.2 0.2 {}
T {injection pulse at both edges, detector clock and level, register clock} -60 480 0 0 0.1 0.1 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ref dir=in}
L 4 -100 0 -80 0 {}
T {ref} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=w2 dir=in}
L 4 -100 20 -80 20 {}
T {w2} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=w1 dir=in}
L 4 -100 40 -80 40 {}
T {w1} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=w0 dir=in}
L 4 -100 60 -80 60 {}
T {w0} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=trim7 dir=in}
L 4 -100 80 -80 80 {}
T {trim7} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=trim6 dir=in}
L 4 -100 100 -80 100 {}
T {trim6} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=trim5 dir=in}
L 4 -100 120 -80 120 {}
T {trim5} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=trim4 dir=in}
L 4 -100 140 -80 140 {}
T {trim4} -75 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=trim3 dir=in}
L 4 -100 160 -80 160 {}
T {trim3} -75 154 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=trim2 dir=in}
L 4 -100 180 -80 180 {}
T {trim2} -75 174 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=trim1 dir=in}
L 4 -100 200 -80 200 {}
T {trim1} -75 194 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=trim0 dir=in}
L 4 -100 220 -80 220 {}
T {trim0} -75 214 0 0 0.15 0.15 {}
B 5 -102.5 237.5 -97.5 242.5 {name=skew7 dir=in}
L 4 -100 240 -80 240 {}
T {skew7} -75 234 0 0 0.15 0.15 {}
B 5 -102.5 257.5 -97.5 262.5 {name=skew6 dir=in}
L 4 -100 260 -80 260 {}
T {skew6} -75 254 0 0 0.15 0.15 {}
B 5 -102.5 277.5 -97.5 282.5 {name=skew5 dir=in}
L 4 -100 280 -80 280 {}
T {skew5} -75 274 0 0 0.15 0.15 {}
B 5 -102.5 297.5 -97.5 302.5 {name=skew4 dir=in}
L 4 -100 300 -80 300 {}
T {skew4} -75 294 0 0 0.15 0.15 {}
B 5 -102.5 317.5 -97.5 322.5 {name=skew3 dir=in}
L 4 -100 320 -80 320 {}
T {skew3} -75 314 0 0 0.15 0.15 {}
B 5 -102.5 337.5 -97.5 342.5 {name=skew2 dir=in}
L 4 -100 340 -80 340 {}
T {skew2} -75 334 0 0 0.15 0.15 {}
B 5 -102.5 357.5 -97.5 362.5 {name=skew1 dir=in}
L 4 -100 360 -80 360 {}
T {skew1} -75 354 0 0 0.15 0.15 {}
B 5 -102.5 377.5 -97.5 382.5 {name=skew0 dir=in}
L 4 -100 380 -80 380 {}
T {skew0} -75 374 0 0 0.15 0.15 {}
B 5 -102.5 397.5 -97.5 402.5 {name=dual dir=in}
L 4 -100 400 -80 400 {}
T {dual} -75 394 0 0 0.15 0.15 {}
B 5 -102.5 417.5 -97.5 422.5 {name=en dir=in}
L 4 -100 420 -80 420 {}
T {en} -75 414 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=pulse dir=out}
L 4 80 0 100 0 {}
T {pulse} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=smp dir=out}
L 4 80 20 100 20 {}
T {smp} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=rise dir=out}
L 4 80 40 100 40 {}
T {rise} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=rclk dir=out}
L 4 80 60 100 60 {}
T {rclk} 75 54 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=vdd dir=inout}
L 4 80 80 100 80 {}
T {vdd} 75 74 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=vss dir=inout}
L 4 80 100 100 100 {}
T {vss} 75 94 0 1 0.15 0.15 {}
