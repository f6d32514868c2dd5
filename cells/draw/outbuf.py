"""Draws cells/outbuf.sch, the differential to single-ended clock buffer with a glitch-free enable:
out = c AND en, en being oe through two TSPC flops clocked by d (c's complement)."""
from schgen import generator_of, grid_sheet, local_wire_caps, write_cell

# Fin counts (all 20 nm, lvt), nMOS and pMOS. These are the sizes of the simulated cell.
INPUT_N, INPUT_P = 2, 2  # input inverters: switch at the taps' crossing, a light load on the ring
CROSS_N, CROSS_P = 1, 1  # cross-coupled pair: a and b switch together, at the crossing of inp and inn
SPLIT_N, SPLIT_P = 4, 4  # c and d: fanout matched to the stages after them, equal loads on a and b
GATE_N, GATE_P = 10, 8  # gate NAND: nMOS in a series pair, sized with the pMOS for equal rise and fall
DRIVER_N, DRIVER_P = 16, 22  # output driver: 20 fF plus wire at 4 GHz, edges near the inner stages' (fanout about 4)
FLOP = 1  # synchroniser flops: oe is slow, minimum devices

PORTS = [("inp", "in"), ("inn", "in"), ("oe", "in"), ("out", "out"), ("vdd", "inout"), ("vss", "inout")]


def tspc_flop(k, d, clk, q, why):
    """Q = not D, taken at clk's rising edge."""
    x, y, s1, s2, s3 = f"f{k}x", f"f{k}y", f"f{k}s1", f"f{k}s2", f"f{k}s3"
    return [
        (f"N{k}1", "pmos_lvt", FLOP, "20n", s1, d, "vdd", "vdd", why),
        (f"N{k}2", "pmos_lvt", FLOP, "20n", x, clk, s1, "vdd", "TSPC stage 1 (p-latch): follows D while the clock is low"),
        (f"N{k}3", "nmos_lvt", FLOP, "20n", x, d, "vss", "vss", "nfin 1"),
        (f"N{k}4", "pmos_lvt", FLOP, "20n", y, clk, "vdd", "vdd", "stage 2: precharged while the clock is low"),
        (f"N{k}5", "nmos_lvt", FLOP, "20n", y, x, s2, "vss", "nfin 1"),
        (f"N{k}6", "nmos_lvt", FLOP, "20n", s2, clk, "vss", "vss", "nfin 1"),
        (f"N{k}7", "pmos_lvt", FLOP, "20n", q, y, "vdd", "vdd", "stage 3: Q = not D, taken at the clock's rising edge"),
        (f"N{k}8", "nmos_lvt", FLOP, "20n", q, clk, s3, "vss", "nfin 1"),
        (f"N{k}9", "nmos_lvt", FLOP, "20n", s3, y, "vss", "vss", "nfin 1"),
    ]


FETS = [
    ("N11", "pmos_lvt", INPUT_P, "20n", "a", "inp", "vdd", "vdd",
     f"input inverters nfin {INPUT_P}/{INPUT_N}: switch at the taps' crossing, a light load on the ring"),
    ("N12", "nmos_lvt", INPUT_N, "20n", "a", "inp", "vss", "vss", f"nfin {INPUT_N}"),
    ("N13", "pmos_lvt", INPUT_P, "20n", "b", "inn", "vdd", "vdd", "matched to the inp side"),
    ("N14", "nmos_lvt", INPUT_N, "20n", "b", "inn", "vss", "vss", "matched"),
    ("N15", "pmos_lvt", CROSS_P, "20n", "a", "b", "vdd", "vdd",
     f"cross-coupled pair nfin {CROSS_P}/{CROSS_N}: a and b switch together, at the crossing of inp and inn, "
     "so the taps' common level and edge shape do not move the duty"),
    ("N16", "nmos_lvt", CROSS_N, "20n", "a", "b", "vss", "vss", f"nfin {CROSS_N}"),
    ("N17", "pmos_lvt", CROSS_P, "20n", "b", "a", "vdd", "vdd", "matched"),
    ("N18", "nmos_lvt", CROSS_N, "20n", "b", "a", "vss", "vss", "matched"),
    ("N21", "pmos_lvt", SPLIT_P, "20n", "c", "a", "vdd", "vdd",
     f"nfin {SPLIT_P}/{SPLIT_N}: c is the clock in phase with inp; fanout matched to the stages after it"),
    ("N22", "nmos_lvt", SPLIT_N, "20n", "c", "a", "vss", "vss", f"nfin {SPLIT_N}"),
    ("N23", "pmos_lvt", SPLIT_P, "20n", "d", "b", "vdd", "vdd",
     "d, the clock in phase with inn, clocks the synchroniser: a and b see equal loads"),
    ("N24", "nmos_lvt", SPLIT_N, "20n", "d", "b", "vss", "vss", "matched"),
]
FETS += tspc_flop(3, "oe", "d", "q1", "synchroniser flop 1 nfin 1: samples oe when c falls (d rises); may go metastable")
FETS += tspc_flop(4, "q1", "d", "en", "flop 2: a full ring cycle later; en changes only while c is low")
FETS += [
    ("N51", "pmos_lvt", GATE_P, "20n", "g", "c", "vdd", "vdd", f"gate NAND nfin {GATE_P}: g = not (c and en)"),
    ("N52", "pmos_lvt", GATE_P, "20n", "g", "en", "vdd", "vdd", f"nfin {GATE_P}: holds g high (out low) while en is low"),
    ("N53", "nmos_lvt", GATE_N, "20n", "g", "c", "m5", "vss",
     f"nfin {GATE_N}: the switching input on top, series pair sized for equal rise and fall"),
    ("N54", "nmos_lvt", GATE_N, "20n", "m5", "en", "vss", "vss", f"nfin {GATE_N}"),
    ("N55", "pmos_lvt", DRIVER_P, "20n", "out", "g", "vdd", "vdd",
     f"output driver nfin {DRIVER_P}/{DRIVER_N}: 20 fF plus wire at 4 GHz with edges near those of the inner stages (fanout about 4)"),
    ("N56", "nmos_lvt", DRIVER_N, "20n", "out", "g", "vss", "vss", f"nfin {DRIVER_N}"),
]
CAPS = local_wire_caps(FETS, PORTS)
TITLE = ("outbuf: differential to single-ended clock buffer with a glitch-free enable. inp/inn (one ring tap pair) "
         "drive matched inverters joined by a cross-coupled pair; c (in phase with inp) is gated by en and drives out.")
NOTES = ["out = c AND en. en is oe through two TSPC flops clocked by d (c's complement): it changes only while c is low,",
         "so no shortened pulse reaches out whenever oe changes; out stays low while en is low (two ring cycles after oe falls).",
         "Duty: both edges of a come from the crossing of inp and inn; each later edge passes alternately n and p devices",
         "with equal fanouts, so an n/p strength shift between corners cancels to first order.",
         "Every local net carries 0.15 fF x cap_scale x wire_scale; out's load (20 fF plus 1 fF of wire) is the level above's."]

if __name__ == "__main__":
    write_cell("outbuf", grid_sheet(generator_of(__file__), TITLE, NOTES, PORTS, FETS, CAPS))
