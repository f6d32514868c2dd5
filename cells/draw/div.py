"""Draws cells/div.sch, the TSPC divide-by-N (N = 8 to 16): three divide-by-2/3 cells in a modulus
chain, a divide-by-2 extension for N = 16, and program latches that take a new N at a boundary."""
from schgen import generator_of, grid_sheet, local_wire_caps, write_cell

# Fin counts (all 20 nm unless written otherwise):
INPUT_P, INPUT_N = 3, 3  # input inverter: squares the ring tap, drives cell 0's eight clocked gates
CELL0_N = 2  # cell 0, nMOS and single pMOS: toggles at the full ring rate
CELL0_P = 3  # cell 0, pMOS in series stacks (three in series in the state flop)
CELL0_FLAVOUR = "lvt"
CELLS_N = 1  # cells 1 and 2 run at half the ring rate or less: minimum devices

PORTS = [("clk", "in"), ("n4", "in"), ("n3", "in"), ("n2", "in"), ("n1", "in"), ("n0", "in"), ("out", "out"),
         ("vdd", "inout"), ("vss", "inout")]
FETS = []


def fet(name, kind, fin, drain, gate, source, why, flavour="lvt", l="20n"):
    model = ("nmos_" if kind == "n" else "pmos_") + flavour
    FETS.append((name, model, fin, l, drain, gate, source, "vss" if kind == "n" else "vdd", why))


def stage23(k, X, clk, Q, fin, flavour, why):
    """TSPC stages 2 and 3 after stage-1 node X: Q takes X at clk's rising edge."""
    y, s2, s3 = f"y{k}", f"s2_{k}", f"s3_{k}"
    fet(f"N{k}4", "p", fin, y, clk, "vdd", "stage 2: Y precharged while the clock is low", flavour)
    # rvt in every flop, whatever the flop's flavour (notes: div-tspc-coupling-glitch)
    fet(f"N{k}5", "n", fin, y, X, s2, f"rvt nfin {fin}: a coupling kick on a floating low X (up to 0.3 V) must not discharge Y",
        "rvt")
    fet(f"N{k}6", "n", fin, s2, clk, "vss", f"nfin {fin}", flavour)
    fet(f"N{k}7", "p", fin, Q, y, "vdd", why, flavour)
    fet(f"N{k}8", "n", fin, Q, clk, s3, f"stage 3: Q = X at the clock's rising edge (TSPC, {fin} fin)", flavour)
    fet(f"N{k}9", "n", fin, s3, y, "vss", f"nfin {fin}", flavour)


def ff_aoi21(k, clk, a, b, c, Q, fin, finp, flavour, why):
    """Q <= not(c or (a and b)) at clk's rising edge."""
    X, u, v, m = f"x{k}", f"u{k}", f"v{k}", f"m{k}"
    fet(f"N{k}0", "p", finp, u, c, "vdd", why, flavour)
    fet(f"N{k}1", "p", finp, v, a, u, f"nfin {finp}: three pMOS in series", flavour)
    fet(f"N{k}A", "p", finp, v, b, u, f"nfin {finp}", flavour)
    fet(f"N{k}2", "p", finp, X, clk, v, "clocked pMOS: stage 1 follows its inputs while the clock is low", flavour)
    fet(f"N{k}3", "n", fin, X, c, "vss", f"nfin {fin}", flavour)
    fet(f"N{k}B", "n", fin, X, b, m, f"nfin {fin}: the steady input next to X, the switching one below it", flavour)
    fet(f"N{k}C", "n", fin, m, a, "vss", f"nfin {fin}", flavour)
    stage23(k, X, clk, Q, fin, flavour, "stage 3 pull-up")


def ff_nor2(k, clk, a, b, Q, fin, finp, flavour, why):
    """Q <= not(a or b)."""
    X, u, v = f"x{k}", f"u{k}", f"v{k}"
    fet(f"N{k}0", "p", finp, u, a, "vdd", why, flavour)
    fet(f"N{k}1", "p", finp, v, b, u, f"nfin {finp}", flavour)
    fet(f"N{k}2", "p", finp, X, clk, v, "clocked pMOS", flavour)
    fet(f"N{k}3", "n", fin, X, a, "vss", f"nfin {fin}", flavour)
    fet(f"N{k}B", "n", fin, X, b, "vss", f"nfin {fin}", flavour)
    stage23(k, X, clk, Q, fin, flavour, "stage 3 pull-up")


def ff_oai21(k, clk, a, b, c, Q, fin, finp, flavour, why):
    """Q <= not(c and (a or b))."""
    X, u, v, m = f"x{k}", f"u{k}", f"v{k}", f"m{k}"
    fet(f"N{k}0", "p", finp, v, c, "vdd", why, flavour)
    fet(f"N{k}1", "p", finp, u, a, "vdd", f"nfin {finp}", flavour)
    fet(f"N{k}A", "p", finp, v, b, u, f"nfin {finp}", flavour)
    fet(f"N{k}2", "p", finp, X, clk, v, "clocked pMOS", flavour)
    fet(f"N{k}3", "n", fin, X, c, m, f"nfin {fin}", flavour)
    fet(f"N{k}B", "n", fin, m, a, "vss", f"nfin {fin}", flavour)
    fet(f"N{k}C", "n", fin, m, b, "vss", f"nfin {fin}", flavour)
    stage23(k, X, clk, Q, fin, flavour, "stage 3 pull-up")


def ff_nand2(k, clk, a, b, Q, fin, finp, flavour, why):
    """Q <= not(a and b)."""
    X, v, m = f"x{k}", f"v{k}", f"m{k}"
    fet(f"N{k}0", "p", finp, v, a, "vdd", why, flavour)
    fet(f"N{k}1", "p", finp, v, b, "vdd", f"nfin {finp}", flavour)
    fet(f"N{k}2", "p", finp, X, clk, v, "clocked pMOS", flavour)
    fet(f"N{k}3", "n", fin, X, a, m, f"nfin {fin}", flavour)
    fet(f"N{k}B", "n", fin, m, b, "vss", f"nfin {fin}", flavour)
    stage23(k, X, clk, Q, fin, flavour, "stage 3 pull-up")


def inv(k, a, y, fin, why, flavour="lvt", finp=None):
    fet(f"N{k}0", "p", finp or fin, y, a, "vdd", why, flavour)
    fet(f"N{k}1", "n", fin, y, a, "vss", f"nfin {fin}", flavour)


# input inverter: the ring tap (0 to about 0.62 V) to a full-swing clock
fet("N001", "p", INPUT_P, "ck0", "clk", "vdd",
    f"input inverter nfin {INPUT_P}/{INPUT_N}: squares the tap and drives cell 0's eight clocked gates")
fet("N002", "n", INPUT_N, "ck0", "clk", "vss", f"nfin {INPUT_N}")
# cell 0 (type 1, holds a0): a0 <= not(a0 or (mo0 and p0)); mo0 <= a0 and mi0 = not(an0 or mon1)
F0, F0P, M0 = CELL0_N, CELL0_P, CELL0_FLAVOUR
ff_aoi21(10, "ck0", "mo0", "p0", "a0", "a0", F0, F0P, M0,
         f"cell 0 state flop, nfin {F0}/{F0P}: a0 <= not(a0 or (mo0 and p0)); toggles at the full ring rate")
inv(12, "a0", "an0", F0, f"an0 = not a0, nfin {F0}: drives cell 1's clock", M0)
ff_nor2(14, "ck0", "an0", "mon1", "mo0", F0, F0P, M0,
        f"cell 0 modulus flop, nfin {F0}/{F0P}: mo0 <= a0 and mod from cell 1; high for the cycle that swallows one input period")
# cell 1 (type 2, holds an1): an1 <= not(an1 and (mon1 or pn1)); mon1 <= not(a1 and mo2)
F1 = CELLS_N
ff_oai21(20, "an0", "mon1", "pn1", "an1", "an1", F1, F1, "lvt",
         "cell 1 state flop, nfin 1 (half the ring rate): an1 <= not(an1 and (mon1 or pn1)), the complement of cell 0's form")
inv(22, "an1", "a1", F1, "a1 = not an1: drives cell 2's clock")
ff_nand2(24, "an0", "a1", "mo2", "mon1", F1, F1, "lvt", "cell 1 modulus flop: mon1 <= not(a1 and mo2), active low")
# cell 2 (type 1, holds a2): a2 <= not(a2 or (mo2 and p2)); mo2 <= a2 and not c
ff_aoi21(30, "a1", "mo2", "p2", "a2", "a2", F1, F1, "lvt", "cell 2 state flop, nfin 1")
inv(32, "a2", "an2", F1, "an2 = not a2: clocks cell 3 and opens the program latches")
ff_nor2(34, "a1", "an2", "c", "mo2", F1, F1, "lvt",
        "cell 2 modulus flop, nfin 1: mo2 <= a2 and not c, the last cell of the chain (its mod is always on, gated by cell 3)")
# cell 3: for N = 16 (m16), c toggles once per cell-2 cycle, so every second cycle carries mo2; for
# N = 8..15 c stays 0. Clocked by a2 rising, at the start of the cycle's first phase.
ff_nor2(40, "a2", "c", "m16n", "c", 1, 1, "rvt",
        "cell 3 flop, rvt nfin 1: c <= m16 and not c; its slowest clock is 1/8 of the ring rate, rvt keeps leakage low")
# program latches: transparent while w = a2 and not a1 and not c, the second half of the first phase
# of the cycle that ends at a division boundary. Every bit is read outside it: cell 0's last swallow
# falls in the first half, and the next cycle's first read comes after a2 falls. So a new N takes
# effect at a division boundary, whenever it arrives (notes: div-program-window-race).
fet("N500", "p", 1, "w1", "an2", "vdd", "window NOR3 nfin 1: w = a2 and not a1 and not c", "lvt")
fet("N501", "p", 1, "w2", "a1", "w1", "nfin 1", "lvt")
fet("N502", "p", 1, "w", "c", "w2", "nfin 1", "lvt")
fet("N503", "n", 1, "w", "an2", "vss", "nfin 1", "lvt")
fet("N504", "n", 1, "w", "a1", "vss", "nfin 1", "lvt")
fet("N505", "n", 1, "w", "c", "vss", "nfin 1", "lvt")
inv(51, "w", "wn", 1, "wn = not w, for the pass gates' pMOS")
# one latch per bit: a pass gate writes s (= n) while w is high; an inverter gives sb (= not n) and a
# weak 40 nm inverter feeds it back, so a bit caught changing as the window closes regenerates to
# 0 or 1 instead of holding a level in between, and holds against leakage and coupling.
for k, (src, s_, sb) in enumerate((("n0", "p0", "p0b"), ("n1", "p1", "pn1"), ("n2", "p2", "p2b"), ("n4", "m16", "m16n"))):
    fet(f"N6{k}0", "n", 1, s_, "w", src, f"pass gate, rvt nfin 1: writes {s_} while w is high; twice as strong as the 40 nm feedback", "rvt")
    fet(f"N6{k}1", "p", 1, s_, "wn", src, "rvt nfin 1", "rvt")
    inv(f"6{k}2", s_, sb, 1, f"{sb} = not {s_}, nfin 1: the latch's gain stage")
    fet(f"N6{k}30", "p", 1, s_, sb, "vdd", "feedback inverter, rvt nfin 1, 40 nm: weak, so the pass gate overwrites it", "rvt", "40n")
    fet(f"N6{k}31", "n", 1, s_, sb, "vss", "rvt nfin 1, 40 nm", "rvt", "40n")
# output: mo2 marks each division cycle; out rises at the boundary where a new N takes effect
inv(70, "mo2", "outb", 1, "output buffer nfin 1")
inv(71, "outb", "out", 2, "output inverter nfin 2: drives 1 fF of wire and the logic's counter input")

CAPS = local_wire_caps(FETS, PORTS)
TITLE = ("div: TSPC divide-by-N, N = 8 to 16 from n4..n0, for counting. Three divide-by-2/3 cells in a modulus chain "
         "(N = 8 + 4 n2 + 2 n1 + n0) and a divide-by-2 extension (n4 = 1: N = 16). A new N takes effect at a division boundary.")
NOTES = ["Each 2/3 cell is a state flop (a) and a modulus flop (mo = a(previous) and mod from the slower cell); a cell swallows",
         "one input period when its mod and its bit are high. Cells alternate polarity (state a or an, mod high or low) so",
         "every flop's logic is a single inverting TSPC stage; cell 1 is clocked by an0, cell 2 by a1, cell 3 by a2.",
         "n3 is not used (N = 8..15 have n3 = 1, N = 16 has n4 = 1). n4 = 1 with nonzero n2..n0 is not a supported ratio.",
         "The program bits pass through latches open only late in the last phase before a boundary (out rising), when no bit is read.",
         "Every local net carries 0.15 fF x cap_scale x wire_scale; out's 1 fF of wire is added by the level above."]

if __name__ == "__main__":
    write_cell("div", grid_sheet(generator_of(__file__), TITLE, NOTES, PORTS, FETS, CAPS))
