# ring-fine-lsb-against-overlap: the fine LSB at ss, 4 GHz and the band overlap at ff, 2 GHz conflict

**Symptom.** Sized for a least step of 5e-5 of frequency at 4 GHz at ss, the fine range at ff near
2 GHz came to about 1.1 % against a bank step there of 0.8 %: an overlap of about 0.3 %, under the 0.5 %
of the band_overlap row.

**Cause.** A capacitive fine step is a fixed capacitance, so its relative weight falls as the ring's total
capacitance rises. Between ss at 4 GHz and ff at 2 GHz the ring's capacitance at the operating code grows
by the frequency ratio times the corner spread (2 x 2.1, with the ideal capacitors 22 % larger at ss than
at ff), and the fine range in % falls by 4.4. The bank step at ff near 2 GHz is set by reaching 1.88 GHz
with 127 units (about 0.75 %). With 1023 fine steps the least step and the range are tied.

**Fix.** The locked row wins: fine sized for an overlap of at least 0.55 % at ff near 2 GHz, and the bank
unit trimmed to just reach 1.85 GHz at ff. The least step is then about 6.4e-5 at 4 GHz at ss, 4.5e-5 at
tt and 2.7e-5 at ff. Meeting 5e-5 at ss as well would need an eighth bank bit (half the bank step) or a
fine control whose step scales with the ring's load.
