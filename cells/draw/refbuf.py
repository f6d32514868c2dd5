"""Draws cells/refbuf.sch, the reference buffer: two inverters that square the slow 250 MHz reference
into sharp edges, the first one wide and loaded because its noise on the slow edge is the jitter source."""
from schgen import WIRE, generator_of, grouped_sheet, scaled, write_cell

# Records: port (name, dir); fet (name, model, nfin, l, d, g, s, b, reason); cap (name, plus, minus,
# value, reason). Each size's reason is the last field, the text drawn beside the device.
TITLE = """refbuf: squares the 250 MHz reference (rail to rail, edges up to 100 ps 10-90 %) into sharp CMOS edges.
Two inverters, non-inverting. On the slow input edge the first stage's channel noise, integrated on ref_inv
while it crosses, is the jitter source: timing jitter falls as (gm * C)^(-1/4) of that stage and as the
input slope^(-3/4). The first stage is therefore wide and loaded on purpose; the second is sized so that
its own noise on the ref_inv ramp stays the smaller term (benches: refbuf_timing, refbuf_jitter)."""
PORTS = [("ref_in", "in"), ("ref_out", "out"), ("vdd", "inout"), ("vss", "inout")]
FETS = [
 ("N1", "pmos_lvt", 192, "20n", "ref_inv", "ref_in", "vdd", "vdd",
  "192 fins: the slow-edge noise source; jitter ~ (gm*C)^-1/4, so width buys it slowly (27 fs rms at tt with C1)"),
 ("N2", "nmos_lvt", 192, "20n", "ref_inv", "ref_in", "vss", "vss",
  "192 fins, as N1: equal drive per fin puts the trip point near vdd/2; 20 nm, flicker is under 1 fs here"),
 ("N3", "pmos_lvt", 48, "20n", "ref_out", "ref_inv", "vdd", "vdd",
  "48 fins: its noise on the ref_inv ramp is the second term (about 16 fs); drives pulsegen's ref and 1 fF wire with sharp edges"),
 ("N4", "nmos_lvt", 48, "20n", "ref_out", "ref_inv", "vss", "vss",
  "48 fins, as N3"),
]
CAPS = [
 ("C1", "ref_inv", "vss", scaled("40f"),
  "40 fF: a longer crossing averages N1/N2's noise (jitter ~ C^-1/4); more slows ref_inv and moves the noise into N3/N4"),
 ("C2", "ref_inv", "vss", WIRE, "local wire"),
]
GROUPS = {"N1": "first stage: slow input edge", "N3": "second stage: ref_out", "C1": "ref_inv load"}

if __name__ == "__main__":
    write_cell("refbuf", grouped_sheet(generator_of(__file__), TITLE, PORTS, FETS, CAPS, cols=2, groups=GROUPS))
