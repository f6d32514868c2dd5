# kokinj design conventions

How kokinj's sources are written, so that every block fits the level above it and the benches.

## Layout of the project
| folder | holds |
|---|---|
| `cells/` | leaf cells, one xschem schematic (`NAME.sch`) and symbol (`NAME.sym`) a cell, transistors only |
| `cells/devices/` | the project's ASAP7 device symbols (`asap7_nfet.sym`, `asap7_pfet.sym`) |
| `blocks/` | hand-written SPICE above the leaf cells (`ring.spice`, `kokinj.spice`) |
| `benches/` | plain ngspice decks, and the Python that runs them (`simulate.py`, the bench command) |
| `rtl/` | synthesisable SystemVerilog of the logic |
| `model/` | the sampled z-domain loop model (Python) |
| `tests/` | the project's tests; own inputs in `tests/cases/`, files from elsewhere in `tests/fixtures/` |
| `signoff/` | sign-off configuration, the locked limits (unchanged copy) and `pending` |
| `doc/` | datasheet, review table, plots |
| `notes/failures/` | one short note per design failure: symptom, cause, fix |

## Leaf cells (xschem)
- Devices use `cells/devices/asap7_nfet.sym` / `asap7_pfet.sym`: attributes `model` (nmos_lvt,
  nmos_slvt, nmos_rvt, pmos_...), `l` (20n minimum; 40n or more where flicker matters) and
  `nfin`. No `w` and no `m`: the fin count is the size. Pins d g s b.
- The symbols write every device's junctions from `nfin` (ASEJ, ADEJ, PSEJ, PDEJ): a diffusion
  nfin x 27 nm (fin pitch) wide and 34 nm (contacted gate pitch 54 nm less the 20 nm gate) long
  at source and drain, never shared with a neighbour; area width x length, perimeter width + 2 x
  length. Hand-written devices above the cells carry the same four terms.
- Connections are made with `lab_pin.sym` labels on each device pin (or wires); the cell's ports
  are `ipin.sym` / `opin.sym` / `iopin.sym`, in the order given by the cell's `.sym`.
- Every device has a short text beside it with the reason for its size (xschem `T {...}` object).
- Every ideal capacitor is `value="{C*cap_scale}"` (the corners spread them by +-10 %).
- Wire loads: 0.15 fF on each local net inside a leaf cell, as
  `{0.15f*cap_scale*wire_scale}` to vss; nets that leave a cell get their 1.0 fF once, at the
  level above (blocks/ or the bench), as `{1f*cap_scale*wire_scale}`. Supplies get none.
- Supply ports are `vdd` and `vss` (the ring's own supply is `vring`). Bus bits are written
  `bank6 ... bank0` as separate ports, most significant first.
- `make netlists` writes `build/cells/NAME.spice` with xschem; never commit those files.
- Mismatch: a bench writes `delvtrand` on each device (sigma 15 mV / sqrt(nfin)); no device in
  a cell carries it.

## Decks
- A deck is a plain ngspice deck: title line, no models, no cells (signoff or
  `benches/simulate.py` prepends the corner's header and the cells' netlist). It defines
  `.param wire_scale=1` (a second run doubles it) and takes `{vdd}` and `{cap_scale}` from the
  header; it never sets its own `.temp`.
- Run one deck while designing: `python3 benches/simulate.py --corner tt benches/X.sp`.
- Figures are printed as `name = number` (`.meas`, `print`, `echo`).
- Transient: trap, 50 steps a cycle for frequency, 200 for jitter; step 1 ps or less where
  edges are sharp; `set num_threads=1` is in the start-up file. ngspice can abort with exit 0:
  the runner reads the log.
- XSPICE gates and bridges: set every delay (they default to 1 ns).

## Sizes and budgets
The architecture's table of blocks, ports and budgets; the device count of the whole
transistor deck stays under about 400 FinFETs.
