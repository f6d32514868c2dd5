* ring: kokinj's four-stage pseudo-differential ring oscillator with its coarse bank and fine load.
*
* Stage k drives (pk, nk); stage 0 takes (n3, p3) as (inp, inn), the crossing that makes the ring of four
* non-inverting stages oscillate; stage k >= 1 takes (p(k-1), n(k-1)). The injection device shorts p0 and n0
* (stage 0's outputs) at the level above. vring is the ring supply from the bias cell.
*
* Loads. Every ring node carries its 1.0 fF wire load, one bankunit per bank bit and one fineunit per fine bit:
* the bank and fine loads are split equally over all eight nodes, and the gates that tap the ring (detector,
* divider, output buffer) are evened over them by dummy gates in the level above (blocks/kokinj.spice). The
* injector there is not: its off 96-fin device puts 2.35 fF on p0 and n0 alone, so stage 0 is about 7 %
* slower (about 2 ps at 4 GHz) and the four crossings are not T/8 apart. The detector's tap rule carries that
* offset in its budget; matching dummies on the other six nodes would slow the ring as much and cost the top
* of the range at ss (the design review, R45).
*
* bank6..bank0 (binary, 127 unit steps): a least unit of about 1.4 fF per node at tt (explicit 1.15 fF, the
* cell's 0.15 fF wire load, 63 aF of fixed junction perimeter and its one-fin switch and pull-down). An off unit
* shows the node only its switch's drain, so the whole bank's off load is 127 fins a node
* (notes/failures/ring-bank-switch-junctions.md). In the whole deck (range deck at b193c4d) every unit off runs
* 4.28 GHz at ss and 125 C, where the top binds (4.78 GHz at ss and -40 C, range bench at f6ea3fe), and every
* unit on 1.90 GHz at ff and -40 C, where the bottom binds (notes/failures/ring-bottom-ff-cold.md). Near 4 GHz
* the step is at most 1.39 % at ff and 1.94 % at ss (blocks bench's tuning at b193c4d); near 2 GHz at ff
* 0.75 % (bank 118). Bit b is an exact 2^b copy of bit 0: c and the fins times
* 2^b, plus (2^b - 1) times the cell's fixed parasitic on x (bank_xpar), so the weights stay binary at every
* corner and wire scale.
*
* fine9..fine0 (binary-coded): bit b is cf, cp and switch fins times 2^b of the least bit, plus (2^b - 1)
* times the cell's fixed parasitic on x (fine_xpar). The least bit steps a node by cf^2/(cf+cp_total), about
* 2.4 aF at tt: 6.6e-5 of frequency near 4 GHz at ss, 2.9e-5 at ff, 1.4e-5 near 2 GHz at ff (blocks bench's
* tuning at b193c4d). The 1023 steps span 6.4 % near 4 GHz at ss, 2.8 % at ff and 1.38 % near 2 GHz at ff;
* the fine ranges of neighbouring bank codes overlap by 0.61 % at least over the frequency plan at ff and
* 2.1 % at ss. The fine
* is sized for that overlap at ff; with 10 bits its least step at ss then exceeds 5e-5 (a capacitive step
* weighs less as the ring's load grows, by about 4 between ss at 4 GHz and ff at 2 GHz;
* notes/failures/ring-fine-lsb-against-overlap.md). Carries 2^b - 1 -> 2^b measure within 0.11 LSB of one LSB at
* ss and 0.03 at ff.
*
* Devices: 4 x 8 in the stages, 7 x 8 x 2 in the bank, 10 x 8 in the fine load: 224 FinFETs.
.subckt ring p0 p1 p2 p3 n0 n1 n2 n3 bank6 bank5 bank4 bank3 bank2 bank1 bank0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vring vss
.param bank_c0=1.15f       $ explicit capacitor of the least bank bit on one node
.param bank_nfin0=1        $ its switch and pull-down: 1 fin each
.param fine_cf0=0.02352f   $ series capacitor of the least fine bit
.param fine_cp0=0.002f     $ its divider capacitor; 0.21 fF on x with the cell's parasitics at tt
* A unit's fixed parasitic on x: its 0.15 fF wire load and the part of its devices' junctions that does not
* scale with nfin (the 68 nm of perimeter each device's diffusion carries: 34 aF for the fine switch at 0 V,
* 63 aF for the bank's switch and pull-down together over x's swing, AC at every corner). The junction part is
* divided by cap_scale because the cells multiply c and cp by it and the corners do not spread a junction.
.param bank_xpar={0.15f*wire_scale+0.063f/cap_scale}
.param fine_xpar={0.15f*wire_scale+0.034f/cap_scale}

* the four stages
Xs0 n3 p3 p0 n0 vring vss dcell
Xs1 p0 n0 p1 n1 vring vss dcell
Xs2 p1 n1 p2 n2 vring vss dcell
Xs3 p2 n2 p3 n3 vring vss dcell

* 1.0 fF wire load on every ring node (they leave the cells)
Cwp0 p0 vss {1f*cap_scale*wire_scale}
Cwp1 p1 vss {1f*cap_scale*wire_scale}
Cwp2 p2 vss {1f*cap_scale*wire_scale}
Cwp3 p3 vss {1f*cap_scale*wire_scale}
Cwn0 n0 vss {1f*cap_scale*wire_scale}
Cwn1 n1 vss {1f*cap_scale*wire_scale}
Cwn2 n2 vss {1f*cap_scale*wire_scale}
Cwn3 n3 vss {1f*cap_scale*wire_scale}

* bank: bit b on every node, c = 2^b*bank_c0 + (2^b-1)*bank_xpar, switch and pull-down 2^b fins each
* bank6: weight 64
Xb6p0 p0 bank6 vss vring bankunit c={64*bank_c0+63*bank_xpar} nfin={64*bank_nfin0}
Xb6p1 p1 bank6 vss vring bankunit c={64*bank_c0+63*bank_xpar} nfin={64*bank_nfin0}
Xb6p2 p2 bank6 vss vring bankunit c={64*bank_c0+63*bank_xpar} nfin={64*bank_nfin0}
Xb6p3 p3 bank6 vss vring bankunit c={64*bank_c0+63*bank_xpar} nfin={64*bank_nfin0}
Xb6n0 n0 bank6 vss vring bankunit c={64*bank_c0+63*bank_xpar} nfin={64*bank_nfin0}
Xb6n1 n1 bank6 vss vring bankunit c={64*bank_c0+63*bank_xpar} nfin={64*bank_nfin0}
Xb6n2 n2 bank6 vss vring bankunit c={64*bank_c0+63*bank_xpar} nfin={64*bank_nfin0}
Xb6n3 n3 bank6 vss vring bankunit c={64*bank_c0+63*bank_xpar} nfin={64*bank_nfin0}
* bank5: weight 32
Xb5p0 p0 bank5 vss vring bankunit c={32*bank_c0+31*bank_xpar} nfin={32*bank_nfin0}
Xb5p1 p1 bank5 vss vring bankunit c={32*bank_c0+31*bank_xpar} nfin={32*bank_nfin0}
Xb5p2 p2 bank5 vss vring bankunit c={32*bank_c0+31*bank_xpar} nfin={32*bank_nfin0}
Xb5p3 p3 bank5 vss vring bankunit c={32*bank_c0+31*bank_xpar} nfin={32*bank_nfin0}
Xb5n0 n0 bank5 vss vring bankunit c={32*bank_c0+31*bank_xpar} nfin={32*bank_nfin0}
Xb5n1 n1 bank5 vss vring bankunit c={32*bank_c0+31*bank_xpar} nfin={32*bank_nfin0}
Xb5n2 n2 bank5 vss vring bankunit c={32*bank_c0+31*bank_xpar} nfin={32*bank_nfin0}
Xb5n3 n3 bank5 vss vring bankunit c={32*bank_c0+31*bank_xpar} nfin={32*bank_nfin0}
* bank4: weight 16
Xb4p0 p0 bank4 vss vring bankunit c={16*bank_c0+15*bank_xpar} nfin={16*bank_nfin0}
Xb4p1 p1 bank4 vss vring bankunit c={16*bank_c0+15*bank_xpar} nfin={16*bank_nfin0}
Xb4p2 p2 bank4 vss vring bankunit c={16*bank_c0+15*bank_xpar} nfin={16*bank_nfin0}
Xb4p3 p3 bank4 vss vring bankunit c={16*bank_c0+15*bank_xpar} nfin={16*bank_nfin0}
Xb4n0 n0 bank4 vss vring bankunit c={16*bank_c0+15*bank_xpar} nfin={16*bank_nfin0}
Xb4n1 n1 bank4 vss vring bankunit c={16*bank_c0+15*bank_xpar} nfin={16*bank_nfin0}
Xb4n2 n2 bank4 vss vring bankunit c={16*bank_c0+15*bank_xpar} nfin={16*bank_nfin0}
Xb4n3 n3 bank4 vss vring bankunit c={16*bank_c0+15*bank_xpar} nfin={16*bank_nfin0}
* bank3: weight 8
Xb3p0 p0 bank3 vss vring bankunit c={8*bank_c0+7*bank_xpar} nfin={8*bank_nfin0}
Xb3p1 p1 bank3 vss vring bankunit c={8*bank_c0+7*bank_xpar} nfin={8*bank_nfin0}
Xb3p2 p2 bank3 vss vring bankunit c={8*bank_c0+7*bank_xpar} nfin={8*bank_nfin0}
Xb3p3 p3 bank3 vss vring bankunit c={8*bank_c0+7*bank_xpar} nfin={8*bank_nfin0}
Xb3n0 n0 bank3 vss vring bankunit c={8*bank_c0+7*bank_xpar} nfin={8*bank_nfin0}
Xb3n1 n1 bank3 vss vring bankunit c={8*bank_c0+7*bank_xpar} nfin={8*bank_nfin0}
Xb3n2 n2 bank3 vss vring bankunit c={8*bank_c0+7*bank_xpar} nfin={8*bank_nfin0}
Xb3n3 n3 bank3 vss vring bankunit c={8*bank_c0+7*bank_xpar} nfin={8*bank_nfin0}
* bank2: weight 4
Xb2p0 p0 bank2 vss vring bankunit c={4*bank_c0+3*bank_xpar} nfin={4*bank_nfin0}
Xb2p1 p1 bank2 vss vring bankunit c={4*bank_c0+3*bank_xpar} nfin={4*bank_nfin0}
Xb2p2 p2 bank2 vss vring bankunit c={4*bank_c0+3*bank_xpar} nfin={4*bank_nfin0}
Xb2p3 p3 bank2 vss vring bankunit c={4*bank_c0+3*bank_xpar} nfin={4*bank_nfin0}
Xb2n0 n0 bank2 vss vring bankunit c={4*bank_c0+3*bank_xpar} nfin={4*bank_nfin0}
Xb2n1 n1 bank2 vss vring bankunit c={4*bank_c0+3*bank_xpar} nfin={4*bank_nfin0}
Xb2n2 n2 bank2 vss vring bankunit c={4*bank_c0+3*bank_xpar} nfin={4*bank_nfin0}
Xb2n3 n3 bank2 vss vring bankunit c={4*bank_c0+3*bank_xpar} nfin={4*bank_nfin0}
* bank1: weight 2
Xb1p0 p0 bank1 vss vring bankunit c={2*bank_c0+1*bank_xpar} nfin={2*bank_nfin0}
Xb1p1 p1 bank1 vss vring bankunit c={2*bank_c0+1*bank_xpar} nfin={2*bank_nfin0}
Xb1p2 p2 bank1 vss vring bankunit c={2*bank_c0+1*bank_xpar} nfin={2*bank_nfin0}
Xb1p3 p3 bank1 vss vring bankunit c={2*bank_c0+1*bank_xpar} nfin={2*bank_nfin0}
Xb1n0 n0 bank1 vss vring bankunit c={2*bank_c0+1*bank_xpar} nfin={2*bank_nfin0}
Xb1n1 n1 bank1 vss vring bankunit c={2*bank_c0+1*bank_xpar} nfin={2*bank_nfin0}
Xb1n2 n2 bank1 vss vring bankunit c={2*bank_c0+1*bank_xpar} nfin={2*bank_nfin0}
Xb1n3 n3 bank1 vss vring bankunit c={2*bank_c0+1*bank_xpar} nfin={2*bank_nfin0}
* bank0: weight 1
Xb0p0 p0 bank0 vss vring bankunit c={bank_c0} nfin={bank_nfin0}
Xb0p1 p1 bank0 vss vring bankunit c={bank_c0} nfin={bank_nfin0}
Xb0p2 p2 bank0 vss vring bankunit c={bank_c0} nfin={bank_nfin0}
Xb0p3 p3 bank0 vss vring bankunit c={bank_c0} nfin={bank_nfin0}
Xb0n0 n0 bank0 vss vring bankunit c={bank_c0} nfin={bank_nfin0}
Xb0n1 n1 bank0 vss vring bankunit c={bank_c0} nfin={bank_nfin0}
Xb0n2 n2 bank0 vss vring bankunit c={bank_c0} nfin={bank_nfin0}
Xb0n3 n3 bank0 vss vring bankunit c={bank_c0} nfin={bank_nfin0}

* fine: bit b on every node, cf = 2^b*fine_cf0, cp = 2^b*fine_cp0 + (2^b-1)*fine_xpar, switch 2^b fins
* fine9: weight 512
Xf9p0 p0 fine9 vss fineunit cf={512*fine_cf0} cp={512*fine_cp0+511*fine_xpar} nfin=512
Xf9p1 p1 fine9 vss fineunit cf={512*fine_cf0} cp={512*fine_cp0+511*fine_xpar} nfin=512
Xf9p2 p2 fine9 vss fineunit cf={512*fine_cf0} cp={512*fine_cp0+511*fine_xpar} nfin=512
Xf9p3 p3 fine9 vss fineunit cf={512*fine_cf0} cp={512*fine_cp0+511*fine_xpar} nfin=512
Xf9n0 n0 fine9 vss fineunit cf={512*fine_cf0} cp={512*fine_cp0+511*fine_xpar} nfin=512
Xf9n1 n1 fine9 vss fineunit cf={512*fine_cf0} cp={512*fine_cp0+511*fine_xpar} nfin=512
Xf9n2 n2 fine9 vss fineunit cf={512*fine_cf0} cp={512*fine_cp0+511*fine_xpar} nfin=512
Xf9n3 n3 fine9 vss fineunit cf={512*fine_cf0} cp={512*fine_cp0+511*fine_xpar} nfin=512
* fine8: weight 256
Xf8p0 p0 fine8 vss fineunit cf={256*fine_cf0} cp={256*fine_cp0+255*fine_xpar} nfin=256
Xf8p1 p1 fine8 vss fineunit cf={256*fine_cf0} cp={256*fine_cp0+255*fine_xpar} nfin=256
Xf8p2 p2 fine8 vss fineunit cf={256*fine_cf0} cp={256*fine_cp0+255*fine_xpar} nfin=256
Xf8p3 p3 fine8 vss fineunit cf={256*fine_cf0} cp={256*fine_cp0+255*fine_xpar} nfin=256
Xf8n0 n0 fine8 vss fineunit cf={256*fine_cf0} cp={256*fine_cp0+255*fine_xpar} nfin=256
Xf8n1 n1 fine8 vss fineunit cf={256*fine_cf0} cp={256*fine_cp0+255*fine_xpar} nfin=256
Xf8n2 n2 fine8 vss fineunit cf={256*fine_cf0} cp={256*fine_cp0+255*fine_xpar} nfin=256
Xf8n3 n3 fine8 vss fineunit cf={256*fine_cf0} cp={256*fine_cp0+255*fine_xpar} nfin=256
* fine7: weight 128
Xf7p0 p0 fine7 vss fineunit cf={128*fine_cf0} cp={128*fine_cp0+127*fine_xpar} nfin=128
Xf7p1 p1 fine7 vss fineunit cf={128*fine_cf0} cp={128*fine_cp0+127*fine_xpar} nfin=128
Xf7p2 p2 fine7 vss fineunit cf={128*fine_cf0} cp={128*fine_cp0+127*fine_xpar} nfin=128
Xf7p3 p3 fine7 vss fineunit cf={128*fine_cf0} cp={128*fine_cp0+127*fine_xpar} nfin=128
Xf7n0 n0 fine7 vss fineunit cf={128*fine_cf0} cp={128*fine_cp0+127*fine_xpar} nfin=128
Xf7n1 n1 fine7 vss fineunit cf={128*fine_cf0} cp={128*fine_cp0+127*fine_xpar} nfin=128
Xf7n2 n2 fine7 vss fineunit cf={128*fine_cf0} cp={128*fine_cp0+127*fine_xpar} nfin=128
Xf7n3 n3 fine7 vss fineunit cf={128*fine_cf0} cp={128*fine_cp0+127*fine_xpar} nfin=128
* fine6: weight 64
Xf6p0 p0 fine6 vss fineunit cf={64*fine_cf0} cp={64*fine_cp0+63*fine_xpar} nfin=64
Xf6p1 p1 fine6 vss fineunit cf={64*fine_cf0} cp={64*fine_cp0+63*fine_xpar} nfin=64
Xf6p2 p2 fine6 vss fineunit cf={64*fine_cf0} cp={64*fine_cp0+63*fine_xpar} nfin=64
Xf6p3 p3 fine6 vss fineunit cf={64*fine_cf0} cp={64*fine_cp0+63*fine_xpar} nfin=64
Xf6n0 n0 fine6 vss fineunit cf={64*fine_cf0} cp={64*fine_cp0+63*fine_xpar} nfin=64
Xf6n1 n1 fine6 vss fineunit cf={64*fine_cf0} cp={64*fine_cp0+63*fine_xpar} nfin=64
Xf6n2 n2 fine6 vss fineunit cf={64*fine_cf0} cp={64*fine_cp0+63*fine_xpar} nfin=64
Xf6n3 n3 fine6 vss fineunit cf={64*fine_cf0} cp={64*fine_cp0+63*fine_xpar} nfin=64
* fine5: weight 32
Xf5p0 p0 fine5 vss fineunit cf={32*fine_cf0} cp={32*fine_cp0+31*fine_xpar} nfin=32
Xf5p1 p1 fine5 vss fineunit cf={32*fine_cf0} cp={32*fine_cp0+31*fine_xpar} nfin=32
Xf5p2 p2 fine5 vss fineunit cf={32*fine_cf0} cp={32*fine_cp0+31*fine_xpar} nfin=32
Xf5p3 p3 fine5 vss fineunit cf={32*fine_cf0} cp={32*fine_cp0+31*fine_xpar} nfin=32
Xf5n0 n0 fine5 vss fineunit cf={32*fine_cf0} cp={32*fine_cp0+31*fine_xpar} nfin=32
Xf5n1 n1 fine5 vss fineunit cf={32*fine_cf0} cp={32*fine_cp0+31*fine_xpar} nfin=32
Xf5n2 n2 fine5 vss fineunit cf={32*fine_cf0} cp={32*fine_cp0+31*fine_xpar} nfin=32
Xf5n3 n3 fine5 vss fineunit cf={32*fine_cf0} cp={32*fine_cp0+31*fine_xpar} nfin=32
* fine4: weight 16
Xf4p0 p0 fine4 vss fineunit cf={16*fine_cf0} cp={16*fine_cp0+15*fine_xpar} nfin=16
Xf4p1 p1 fine4 vss fineunit cf={16*fine_cf0} cp={16*fine_cp0+15*fine_xpar} nfin=16
Xf4p2 p2 fine4 vss fineunit cf={16*fine_cf0} cp={16*fine_cp0+15*fine_xpar} nfin=16
Xf4p3 p3 fine4 vss fineunit cf={16*fine_cf0} cp={16*fine_cp0+15*fine_xpar} nfin=16
Xf4n0 n0 fine4 vss fineunit cf={16*fine_cf0} cp={16*fine_cp0+15*fine_xpar} nfin=16
Xf4n1 n1 fine4 vss fineunit cf={16*fine_cf0} cp={16*fine_cp0+15*fine_xpar} nfin=16
Xf4n2 n2 fine4 vss fineunit cf={16*fine_cf0} cp={16*fine_cp0+15*fine_xpar} nfin=16
Xf4n3 n3 fine4 vss fineunit cf={16*fine_cf0} cp={16*fine_cp0+15*fine_xpar} nfin=16
* fine3: weight 8
Xf3p0 p0 fine3 vss fineunit cf={8*fine_cf0} cp={8*fine_cp0+7*fine_xpar} nfin=8
Xf3p1 p1 fine3 vss fineunit cf={8*fine_cf0} cp={8*fine_cp0+7*fine_xpar} nfin=8
Xf3p2 p2 fine3 vss fineunit cf={8*fine_cf0} cp={8*fine_cp0+7*fine_xpar} nfin=8
Xf3p3 p3 fine3 vss fineunit cf={8*fine_cf0} cp={8*fine_cp0+7*fine_xpar} nfin=8
Xf3n0 n0 fine3 vss fineunit cf={8*fine_cf0} cp={8*fine_cp0+7*fine_xpar} nfin=8
Xf3n1 n1 fine3 vss fineunit cf={8*fine_cf0} cp={8*fine_cp0+7*fine_xpar} nfin=8
Xf3n2 n2 fine3 vss fineunit cf={8*fine_cf0} cp={8*fine_cp0+7*fine_xpar} nfin=8
Xf3n3 n3 fine3 vss fineunit cf={8*fine_cf0} cp={8*fine_cp0+7*fine_xpar} nfin=8
* fine2: weight 4
Xf2p0 p0 fine2 vss fineunit cf={4*fine_cf0} cp={4*fine_cp0+3*fine_xpar} nfin=4
Xf2p1 p1 fine2 vss fineunit cf={4*fine_cf0} cp={4*fine_cp0+3*fine_xpar} nfin=4
Xf2p2 p2 fine2 vss fineunit cf={4*fine_cf0} cp={4*fine_cp0+3*fine_xpar} nfin=4
Xf2p3 p3 fine2 vss fineunit cf={4*fine_cf0} cp={4*fine_cp0+3*fine_xpar} nfin=4
Xf2n0 n0 fine2 vss fineunit cf={4*fine_cf0} cp={4*fine_cp0+3*fine_xpar} nfin=4
Xf2n1 n1 fine2 vss fineunit cf={4*fine_cf0} cp={4*fine_cp0+3*fine_xpar} nfin=4
Xf2n2 n2 fine2 vss fineunit cf={4*fine_cf0} cp={4*fine_cp0+3*fine_xpar} nfin=4
Xf2n3 n3 fine2 vss fineunit cf={4*fine_cf0} cp={4*fine_cp0+3*fine_xpar} nfin=4
* fine1: weight 2
Xf1p0 p0 fine1 vss fineunit cf={2*fine_cf0} cp={2*fine_cp0+1*fine_xpar} nfin=2
Xf1p1 p1 fine1 vss fineunit cf={2*fine_cf0} cp={2*fine_cp0+1*fine_xpar} nfin=2
Xf1p2 p2 fine1 vss fineunit cf={2*fine_cf0} cp={2*fine_cp0+1*fine_xpar} nfin=2
Xf1p3 p3 fine1 vss fineunit cf={2*fine_cf0} cp={2*fine_cp0+1*fine_xpar} nfin=2
Xf1n0 n0 fine1 vss fineunit cf={2*fine_cf0} cp={2*fine_cp0+1*fine_xpar} nfin=2
Xf1n1 n1 fine1 vss fineunit cf={2*fine_cf0} cp={2*fine_cp0+1*fine_xpar} nfin=2
Xf1n2 n2 fine1 vss fineunit cf={2*fine_cf0} cp={2*fine_cp0+1*fine_xpar} nfin=2
Xf1n3 n3 fine1 vss fineunit cf={2*fine_cf0} cp={2*fine_cp0+1*fine_xpar} nfin=2
* fine0: weight 1
Xf0p0 p0 fine0 vss fineunit cf={fine_cf0} cp={fine_cp0} nfin=1
Xf0p1 p1 fine0 vss fineunit cf={fine_cf0} cp={fine_cp0} nfin=1
Xf0p2 p2 fine0 vss fineunit cf={fine_cf0} cp={fine_cp0} nfin=1
Xf0p3 p3 fine0 vss fineunit cf={fine_cf0} cp={fine_cp0} nfin=1
Xf0n0 n0 fine0 vss fineunit cf={fine_cf0} cp={fine_cp0} nfin=1
Xf0n1 n1 fine0 vss fineunit cf={fine_cf0} cp={fine_cp0} nfin=1
Xf0n2 n2 fine0 vss fineunit cf={fine_cf0} cp={fine_cp0} nfin=1
Xf0n3 n3 fine0 vss fineunit cf={fine_cf0} cp={fine_cp0} nfin=1
.ends ring
