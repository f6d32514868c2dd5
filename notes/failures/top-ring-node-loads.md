# top-ring-node-loads: the ring's eight nodes carried different gate loads in the whole deck

**Symptom.** In the whole deck the detector's two latches sat on p1/n1 and p3/n3, the divider's
clock inverter on p2 and the output buffer's input inverters on p2/n2; p0 and n0 carried none of
them. The stages therefore saw different loads (p2 the most: 12 slvt fins of latch, 3 + 3 and
2 + 2 lvt fins), which skews the ring's eight phases against each other and moves the detector's
tap away from the quarter-cycle spacing that its quadrature decision assumes. The nets from the
logic into the deck (bank, fine, ndiv, w, trim, inj_en, oe, bias_en) had no wire load.

**Cause.** The block above the ring placed only the real loads; the ring block's own split of the
bank and fine loads over all eight nodes was not carried on to the gates that tap it.

**Fix.** `blocks/kokinj.spice` puts dummy devices on every node that lacks a real one: a 12-fin
slvt nMOS (the detector's input device; drain on a stub with its local wire, source at vss) on
p0, n0, p2 and n2; a 3 + 3 fin lvt inverter (the divider's clock input, on the divider's supply,
output to a stub) on the seven nodes other than p2; a 2 + 2 fin lvt inverter (the output
buffer's input, on its supply) on the six nodes other than p2 and n2. Every node now carries
the same five gates (test `test_every_ring_node_carries_the_same_gate_load`). Every net from the
logic and the new nets rise, early_r and early_f carry 1 fF x cap_scale x wire_scale, and so does
ref_in. The 30 dummies bring the whole deck to 620 FinFETs.
