"""Draws cells/pulsegen.sch: the injection pulse (width code w), the detector's sampling clock smp
(trim code) and the retimed reference rclk, all from ref's rising edge."""
from schgen import WIRE, generator_of, grouped_sheet, scaled, write_cell

# Records: port (name, dir); fet (name, model, nfin, l, d, g, s, b, reason); cap (name, plus, minus,
# value, reason). Each size's reason is the last field, the text drawn beside the device.
TITLE = """pulsegen: the injection pulse, the detector's sampling clock and the retimed reference, all from ref's rising edge.
pulse = ref AND NOT(ref delayed by the w line), gated by en in the output NOR: 20 to 90 ps at tt in 8 steps of w[2:0].
The w line is one inverter (N5/N6) whose pMOS charges wline plus the switched caps; wline rises, so nMOS switches pass it
over the whole swing and the delay is linear in the code.
smp = NOR(pulse, ref_late_b) rises with the pulse's own trailing edge as seen at the injection gate (ref_late_b is low by then,
so the trailing edge alone sets it), plus a trim of 16 steps of about 2 ps on smp_ramp; smp falls with ref's falling edge,
so the detector gets a 2 ns reset and a 2 ns evaluate phase. With en low the pulse is held low and smp keeps running from
ref_late_b alone (about 15 ps earlier at tt): the detector keeps clocking, so its first decision after enable is an ordinary one.
rclk = ref through a fixed copy of the w line at more than its widest setting: it rises just after the widest pulse ends,
at every corner, and runs whether or not en is high. w and trim are static levels; en should change outside the pulse
(from the register clocked by rclk)."""
PORTS = [("ref", "in"), ("w2", "in"), ("w1", "in"), ("w0", "in"), ("trim3", "in"), ("trim2", "in"),
         ("trim1", "in"), ("trim0", "in"), ("en", "in"), ("pulse", "out"), ("smp", "out"), ("rclk", "out"),
         ("vdd", "inout"), ("vss", "inout")]
FETS = [
 ("N1", "pmos_lvt", 1, "20n", "en_b", "en", "vdd", "vdd", "minimum: en is static"),
 ("N2", "nmos_lvt", 1, "20n", "en_b", "en", "vss", "vss", "minimum: en is static"),
 ("N3", "pmos_lvt", 2, "20n", "ref_b", "ref", "vdd", "vdd", "2 fins: light load on ref; drives the w line and the rclk line"),
 ("N4", "nmos_lvt", 2, "20n", "ref_b", "ref", "vss", "vss", "2 fins: ref_b falls fast into N5 and N32"),
 ("N5", "pmos_lvt", 3, "20n", "wline", "ref_b", "vdd", "vdd",
  "3 fins: its current into wline sets the step, 2.54 fF per 10 ps at tt"),
 ("N6", "nmos_lvt", 1, "20n", "wline", "ref_b", "vss", "vss", "minimum: resets wline while ref is low, not timed"),
 ("N7", "nmos_slvt", 4, "20n", "wline", "w0", "wcap0", "vss",
  "4/8/16 fins with 1/2/4 units: same switch RC in every bit, and short against the ramp, so the steps stay equal; slvt conducts over the whole rise"),
 ("N8", "nmos_slvt", 8, "20n", "wline", "w1", "wcap1", "vss", "8 fins for 2 units"),
 ("N9", "nmos_slvt", 16, "20n", "wline", "w2", "wcap2", "vss", "16 fins for 4 units"),
 ("N10", "pmos_lvt", 4, "20n", "ref_late_b", "wline", "vdd", "vdd",
  "4 fins: squares the wline ramp; drives the NAND and the smp NOR (17 fins of gate)"),
 ("N11", "nmos_lvt", 4, "20n", "ref_late_b", "wline", "vss", "vss", "4 fins: the falling ref_late_b ends the pulse"),
 ("N12", "pmos_lvt", 4, "20n", "pulse_b", "ref", "vdd", "vdd", "4 fins: NAND pull-up, as N13"),
 ("N13", "pmos_lvt", 4, "20n", "pulse_b", "ref_late_b", "vdd", "vdd",
  "4 fins: pulls pulse_b up at the trailing edge, into the 12+6 fins of the driver"),
 ("N14", "nmos_lvt", 6, "20n", "pulse_b", "ref", "nand_mid", "vss",
  "6 fins, ref on top of the stack: the leading edge starts from a charged nand_mid"),
 ("N15", "nmos_lvt", 6, "20n", "nand_mid", "ref_late_b", "vss", "vss", "6 fins: stack of two, as N14"),
 ("N16", "pmos_lvt", 12, "20n", "drv_mid", "en_b", "vdd", "vdd",
  "12 fins: en gate of the output NOR, on the supply side (static)"),
 ("N17", "pmos_lvt", 12, "20n", "pulse", "pulse_b", "drv_mid", "vdd",
  "12 fins in a stack of two: lifts the 20-fin injection gate plus wire (about 2.5 fF) to vdd within a 20 ps pulse"),
 ("N18", "nmos_lvt", 6, "20n", "pulse", "pulse_b", "vss", "vss",
  "6 fins: the trailing edge, about 5 ps 50 % to 10 %"),
 ("N19", "nmos_lvt", 4, "20n", "pulse", "en_b", "vss", "vss",
  "4 fins: holds pulse low while en is low, against pulse_b's edges coupled through N17/N18 (under 25 mV)"),
 ("N20", "pmos_lvt", 6, "20n", "smp_mid", "ref_late_b", "vdd", "vdd",
  "6 fins: supply side of the smp NOR, already on when the pulse ends"),
 ("N21", "pmos_lvt", 6, "20n", "smp_ramp", "pulse", "smp_mid", "vdd",
  "6 fins: the pulse's own falling edge lifts smp_ramp; its current sets the trim step, 0.45 fF per 2 ps"),
 ("N22", "nmos_lvt", 1, "20n", "smp_ramp", "ref_late_b", "vss", "vss", "minimum: resets smp_ramp after ref falls"),
 ("N23", "nmos_lvt", 1, "20n", "smp_ramp", "pulse", "vss", "vss", "minimum: small load on pulse"),
 ("N24", "nmos_slvt", 1, "20n", "smp_ramp", "trim0", "tcap0", "vss",
  "1/2/4/8 fins with 1/2/4/8 units, equal switch RC; slvt"),
 ("N25", "nmos_slvt", 2, "20n", "smp_ramp", "trim1", "tcap1", "vss", "2 fins for 2 units"),
 ("N26", "nmos_slvt", 4, "20n", "smp_ramp", "trim2", "tcap2", "vss", "4 fins for 4 units"),
 ("N27", "nmos_slvt", 8, "20n", "smp_ramp", "trim3", "tcap3", "vss", "8 fins for 8 units"),
 ("N28", "pmos_lvt", 2, "20n", "smp_b", "smp_ramp", "vdd", "vdd", "2 fins: squares smp_ramp"),
 ("N29", "nmos_lvt", 2, "20n", "smp_b", "smp_ramp", "vss", "vss", "2 fins, as N28"),
 ("N30", "pmos_lvt", 6, "20n", "smp", "smp_b", "vdd", "vdd",
  "6 fins: a sharp rising edge into the StrongARM clock (2 fF plus 1 fF wire)"),
 ("N31", "nmos_lvt", 6, "20n", "smp", "smp_b", "vss", "vss", "6 fins, as N30"),
 ("N32", "pmos_lvt", 2, "20n", "rclk_ramp", "ref_b", "vdd", "vdd",
  "2 fins, as N5: a copy of the w line, so rclk tracks the widest pulse over corners"),
 ("N33", "nmos_lvt", 1, "20n", "rclk_ramp", "ref_b", "vss", "vss", "minimum, as N6"),
 ("N34", "pmos_lvt", 2, "20n", "rclk_b", "rclk_ramp", "vdd", "vdd", "2 fins, as N10"),
 ("N35", "nmos_lvt", 2, "20n", "rclk_b", "rclk_ramp", "vss", "vss", "2 fins, as N11"),
 ("N36", "pmos_lvt", 4, "20n", "rclk", "rclk_b", "vdd", "vdd", "4 fins: the logic's register clock, 2 fF plus 1 fF wire"),
 ("N37", "nmos_lvt", 4, "20n", "rclk", "rclk_b", "vss", "vss", "4 fins, as N36"),
]
CAPS = [
 ("C1", "wcap0", "vss", scaled("2.39f"), "w step: 2.39 fF + 0.15 fF wire = 2.54 fF, 10 ps at tt"),
 ("C2", "wcap1", "vss", scaled("4.92f"), "two w steps: 4.92 + 0.15 = 2 x 2.54 fF"),
 ("C3", "wcap2", "vss", scaled("9.99f"), "four w steps: 9.99 + 0.15 = 4 x 2.54 fF"),
 ("C4", "wline", "vss", scaled("0.75f"), "0.75 fF fixed: with the switches' drains, sets the narrowest pulse (w=0) to 20 ps at tt"),
 ("C5", "tcap0", "vss", scaled("0.34f"), "trim step: 0.34 fF + 0.15 fF wire = 0.49 fF, 2 ps at tt"),
 ("C6", "tcap1", "vss", scaled("0.82f"), "two trim steps: 0.82 + 0.15 = 2 x 0.49 fF"),
 ("C7", "tcap2", "vss", scaled("1.79f"), "four trim steps: 1.79 + 0.15 = 4 x 0.49 fF"),
 ("C8", "tcap3", "vss", scaled("3.74f"), "eight trim steps: 3.74 + 0.15 = 8 x 0.49 fF"),
 ("C9", "rclk_ramp", "vss", scaled("17f"), "17 fF on 2 fins (w line: 18.5 fF on 3 fins at w=7): rclk rises 8 to 40 ps after the widest pulse ends, every corner"),
]
for net in ["en_b", "ref_b", "wline", "wcap0", "wcap1", "wcap2", "ref_late_b", "pulse_b", "nand_mid", "drv_mid",
            "smp_mid", "smp_ramp", "tcap0", "tcap1", "tcap2", "tcap3", "smp_b", "rclk_ramp", "rclk_b"]:
    CAPS.append((f"Cw_{net}", net, "vss", WIRE, "local wire"))
GROUPS = {"N1": "en inverter", "N3": "w line: ref_b, then wline charged by N5 into the switched steps, squared by N10/N11",
          "N12": "NAND: pulse_b low from ref's rise until ref_late_b falls", "N16": "output NOR, gated by en: pulse",
          "N20": "smp: NOR(pulse, ref_late_b) onto the trimmed smp_ramp, then two inverters",
          "N32": "rclk: a fixed copy of the w line, longer than its widest setting",
          "C1": "capacitors: w steps, wline base, trim steps, rclk ramp", "Cw_en_b": "local wire, 0.15 fF on each net"}

if __name__ == "__main__":
    write_cell("pulsegen", grouped_sheet(generator_of(__file__), TITLE, PORTS, FETS, CAPS, cols=4, groups=GROUPS))
