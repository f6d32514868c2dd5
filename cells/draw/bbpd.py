"""Draws cells/bbpd.sch, the bang-bang detector: two StrongARM latches (tap pair, quadrature pair)
and a set-reset latch holding early = (inp>inn) XOR (qp>qn) until the next clk."""
from schgen import generator_of, grid_sheet, local_wire_caps, write_cell

# Fin counts (all 20 nm unless written otherwise):
TAIL = 12  # latch tail: the evaluation current, resolves within the clk high time at ss
INPUT = 12  # input pair, slvt: offset 15 mV/sqrt(12) a device; conducts at the taps' 0.3 V crossing
LATCH_N = 4  # latch nMOS: regeneration speed; its offset is divided by the input stage's gain
LATCH_P = 2  # latch pMOS: restores the winning side to vdd, smaller than the nMOS
PRECHARGE = 1  # precharge: resets outputs and input drains within the clk low time (several ns)
STACK = 2  # XOR pMOS stacks: overpower the 40 nm keepers
JOIN = 2  # joins a1 and b1 once the tap latch has split (notes: bbpd-stalled-decision)

PORTS = [("clk", "in"), ("inp", "in"), ("inn", "in"), ("qp", "in"), ("qn", "in"), ("early", "out"),
         ("vdd", "inout"), ("vss", "inout")]


def strongarm(k, a, b, why_input):
    """StrongARM latch k on the pair (a, b): tail t, input drains a/b, outputs o{k}n, o{k}p."""
    t, x, y, on, op = f"t{k}", f"a{k}", f"b{k}", f"o{k}n", f"o{k}p"
    return [
        (f"N{k}01", "nmos_lvt", TAIL, "20n", t, "clk", "vss", "vss",
         f"tail nfin {TAIL}: sets the evaluation current; resolves within the clk high time at ss"),
        (f"N{k}02", "nmos_slvt", INPUT, "20n", x, a, t, "vss", why_input),
        (f"N{k}03", "nmos_slvt", INPUT, "20n", y, b, t, "vss", "matched to its pair"),
        (f"N{k}04", "nmos_lvt", LATCH_N, "20n", on, op, x, "vss",
         f"latch nMOS nfin {LATCH_N}: regeneration speed; its offset is divided by the input stage's gain"),
        (f"N{k}05", "nmos_lvt", LATCH_N, "20n", op, on, y, "vss", "matched to its pair"),
        (f"N{k}06", "pmos_lvt", LATCH_P, "20n", on, op, "vdd", "vdd",
         f"latch pMOS nfin {LATCH_P}: restores the winning side to vdd; kept smaller than the nMOS"),
        (f"N{k}07", "pmos_lvt", LATCH_P, "20n", op, on, "vdd", "vdd", "matched to its pair"),
        (f"N{k}08", "pmos_lvt", PRECHARGE, "20n", on, "clk", "vdd", "vdd",
         "precharge nfin 1: resets the output within the clk low time (several ns)"),
        (f"N{k}09", "pmos_lvt", PRECHARGE, "20n", op, "clk", "vdd", "vdd", "matched"),
        (f"N{k}10", "pmos_lvt", PRECHARGE, "20n", x, "clk", "vdd", "vdd",
         "precharges the input pair's drains: no memory of the last decision (no hysteresis)"),
        (f"N{k}11", "pmos_lvt", PRECHARGE, "20n", y, "clk", "vdd", "vdd", "matched"),
    ]


FETS = strongarm(1, "inp", "inn",
                 f"input pair nfin {INPUT} slvt: 15 mV/sqrt({INPUT}) per device keeps the 3-sigma offset far under "
                 "the timing budget; slvt conducts at the taps' 0.3 V crossing")
FETS += strongarm(2, "qp", "qn", "same as the tap latch, so both load the ring alike")
# XOR held in a set-reset latch: pMOS stacks pull e (early) or eb up once both latches have decided.
S = STACK
FETS += [
    ("N301", "pmos_lvt", S, "20n", "u1", "o2p", "vdd", "vdd", f"nfin {S}: quadrature latch (decides first) on top"),
    ("N302", "pmos_lvt", S, "20n", "e", "o1n", "u1", "vdd", f"nfin {S}: sets early when inp>inn and qp<qn; overpowers the keeper"),
    ("N303", "pmos_lvt", S, "20n", "u2", "o2n", "vdd", "vdd", f"nfin {S}"),
    ("N304", "pmos_lvt", S, "20n", "e", "o1p", "u2", "vdd", f"nfin {S}: sets early when inp<inn and qp>qn"),
    ("N305", "pmos_lvt", S, "20n", "u3", "o2n", "vdd", "vdd", f"nfin {S}"),
    ("N306", "pmos_lvt", S, "20n", "eb", "o1n", "u3", "vdd", f"nfin {S}: clears early when both latches read high"),
    ("N307", "pmos_lvt", S, "20n", "u4", "o2p", "vdd", "vdd", f"nfin {S}"),
    ("N308", "pmos_lvt", S, "20n", "eb", "o1p", "u4", "vdd", f"nfin {S}: clears early when both latches read low"),
    ("N309", "nmos_rvt", 1, "40n", "e", "eb", "vss", "vss",
     "keeper nfin 1, 40 nm: holds the decision for the reference cycle, weak enough to be overwritten by a stack"),
    ("N310", "pmos_rvt", 1, "40n", "e", "eb", "vdd", "vdd", "keeper pMOS, 40 nm"),
    ("N311", "nmos_rvt", 1, "40n", "eb", "e", "vss", "vss", "keeper, matched"),
    ("N312", "pmos_rvt", 1, "40n", "eb", "e", "vdd", "vdd", "keeper pMOS, matched"),
    ("N313", "pmos_lvt", 2, "20n", "early", "eb", "vdd", "vdd", "output inverter nfin 2: drives the logic's input and 1 fF of wire"),
    # Once the tap latch has split (one output under the NAND's threshold, dec1 high), a1 and b1 are
    # joined: the winning side then discharges through whichever input device is still on. Without it
    # a decision taken before the crossing stalls at about 0.23 V, because the winning input falls to 0 V.
    ("N401", "pmos_lvt", 1, "20n", "dec1", "o1n", "vdd", "vdd", "NAND nfin 1: dec1 rises once o1n or o1p falls"),
    ("N402", "pmos_lvt", 1, "20n", "dec1", "o1p", "vdd", "vdd", "NAND nfin 1"),
    ("N403", "nmos_lvt", 1, "20n", "dec1", "o1n", "m4", "vss",
     "NAND nfin 1: low (a1, b1 apart) while both are precharged; loads o1n and o1p alike"),
    ("N404", "nmos_lvt", 1, "20n", "m4", "o1p", "vss", "vss", "NAND nfin 1"),
    ("N405", "nmos_lvt", JOIN, "20n", "a1", "dec1", "b1", "vss",
     f"join nfin {JOIN}: completes the discharge of the winning side after the latch has split"),
    ("N314", "nmos_lvt", 2, "20n", "early", "eb", "vss", "vss", "output inverter nfin 2"),
]
CAPS = local_wire_caps(FETS, PORTS)
TITLE = ("bbpd: bang-bang detector. Two StrongARM latches fire on clk's rising edge: one on the tap pair "
         "(inp, inn), one on the quadrature pair (qp, qn) that lags it by 90 degrees and sits at its plateau. "
         "early = (inp>inn) XOR (qp>qn), held in a set-reset latch (pMOS stacks into a keeper) until the next clk.")
NOTES = ["Polarity: at a rising crossing of inp the lagging qp is low, at a falling crossing it is high, so early = 1",
         "(ring early against clk) in both lock polarities. Latch outputs o1n/o2n fall when inp>inn / qp>qn.",
         "All four latch outputs drive two stack gates each, so both latches see equal loads.",
         "Every local net carries 0.15 fF x cap_scale x wire_scale; nets leaving the cell get 1 fF at the level above."]

if __name__ == "__main__":
    write_cell("bbpd", grid_sheet(generator_of(__file__), TITLE, NOTES, PORTS, FETS, CAPS))
