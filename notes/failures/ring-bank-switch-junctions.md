# ring-bank-switch-junctions: the bank's off switches cost the top of the range once junctions were in

**Symptom.** With junction areas on every device (6de472b), the ring with every bank and fine unit off
fell from 4.397 to 3.698 GHz at ss and 125 C (ring_free, bank 0, fine 0), under the 4.0 GHz of
tuning_high before any tap of the whole deck is added.

**Cause.** Each ring node carries about 475 drain fins, 381 of them the bank's off switches (3 fins a
least unit, times 2^b a bit). An off unit shows the node only its switch's drain, but with junction
areas that drain is several times its overlap capacitance, and the bank's off load became a large part
of the node.

**Fix.** One fin a least unit (127 fins a node for the whole bank), with the explicit capacitor kept.
On the committed bias (2595816), ring_free at ss and 125 C gives 4.335 GHz with one fin against
3.740 GHz with three (the same deck with bank_nfin0 = 3). The switch's on-resistance triples: R*c is
about 5 to 7 ps at ff and -40 C, where the bottom of the range binds (3.8 to 5.1 kOhm for one fin, gate at
vdd, x at 0 and 0.3 V, op), against a stage delay of 62 ps at 2 GHz. The bank then needed a larger
least capacitor to reach the bottom in the cold (notes/failures/ring-bottom-ff-cold.md). At ss the
bank's steps near 4 GHz come out smaller, where the band overlap has room.
