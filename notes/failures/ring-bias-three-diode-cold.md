# ring-bias-three-diode-cold: the bias's three-diode reference starved the ring at ss and -40 C

**Symptom.** With junction areas (6de472b), the ring with every unit off ran 3.383 GHz at ss and
-40 C against 3.698 GHz at 125 C (ring_free, bank 0, fine 0, ss devices and 0.665 V): vring fell from
0.603 to 0.504 V in the cold. tuning_high_cold (4.0 GHz in the whole deck's loading) could not be met
by the bank alone.

**Cause.** The reference branch stacked three thresholds (one pMOS and two nMOS diodes, slvt) across
vdd. At 0.665 V with slow devices in the cold, the three share too little voltage, the reference
current collapses and the header starves the ring (design review R22,
notes/failures/ring-bias-overcompensated.md).

**Fix.** Two thresholds: the pMOS diode and one rvt nMOS diode. vring holds at 0.596 V at ss and -40 C
(0.611 V at 125 C), and the ring there runs 4.862 GHz (4.335 GHz at 125 C) on the committed design
(2595816, ring_free). Tried on the way, each on a scratch copy of the cell with one-fin bank units:
- two slvt diodes: vring flat (0.631 and 0.627 V), the ring 16 % faster cold at ss (5.15 against
  4.43 GHz), more drift than the drift word's 12 % (design review R11);
- an rvt diode of 4 or 2 fins with a header of 1080 or 1440 fins: the same within 1 %;
- a header of 1080 or 1440 fins on the slvt stack: 1.6 % faster at ss for 1.5 times the fins.
With vring held, the top of the range binds at ss and 125 C, a sign-off corner, and the ring's drift
over -40 to 125 C is about 12 % at ss at bank 0.
