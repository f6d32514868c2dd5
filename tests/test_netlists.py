"""The leaf cells' netlists (make netlists) and the SPICE above them, against the project's
conventions (doc/conventions.md) and the architecture's ports and device budget."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = sorted(path.stem for path in (ROOT / "cells").glob("*.sch"))

# Ports as the blocks above instantiate them (blocks/ring.spice, blocks/kokinj.spice).
PORTS = {
    "dcell": "inp inn outp outn vdd vss",
    "bankunit": "node en vss vdd",
    "fineunit": "node en vss",
    "bias": "en vdd vring vss",
    "inj": "a b g vss",
    "refbuf": "ref_in ref_out vdd vss",
    "pulsegen": "ref w2 w1 w0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 skew7 skew6 skew5 skew4 skew3 skew2 skew1 skew0 "
                "dual en pulse smp rise rclk vdd vss",
    "bbpd": "clk sel inp inn qp qn early_r early_f vdd vss",
    "div": "clk n4 n3 n2 n1 n0 out vdd vss",
    "outbuf": "inp inn oe out vdd vss",
}


@pytest.fixture(scope="module")
def netlists():
    subprocess.run(["make", "-s", "netlists"], cwd=ROOT, check=True)
    found = {}
    for cell in CELLS:
        text = (ROOT / "build" / "cells" / f"{cell}.spice").read_text()
        found[cell] = {match[1].lower(): match[0] for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends", text)}
    return found


def subckt_lines(block):
    return [line for line in block.replace("\n+", " ").split("\n") if line and line[0] not in "*."]


def test_every_block_cell_is_drawn():
    assert set(PORTS) <= set(CELLS)


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_ports_are_those_the_level_above_uses(netlists, cell):
    head = netlists[cell][cell].replace("\n+", " ").split("\n")[0].split()
    ports = [word for word in head[2:] if "=" not in word]
    assert " ".join(ports) == PORTS[cell]


@pytest.mark.parametrize("cell", CELLS)
def test_devices_are_finfets_sized_by_fins(netlists, cell):
    for block in netlists[cell].values():
        for line in subckt_lines(block):
            if re.search(r"\s[np]mos_\w+", line):
                assert re.search(r"\bnfin=\S+", line), line
                assert re.search(r"\bl=\S+", line), line
                assert not re.search(r"\s(w|m)=", line), line


JUNCTIONS = ("asej", "adej", "psej", "pdej")


def finfet_lines(text):
    joined = text.replace("\n+", " ")
    return [line for line in joined.split("\n") if re.match(r"(?i)\s*[nm]\w*\s.*\b[np]mos_\w+", line)]


@pytest.mark.parametrize("cell", CELLS)
def test_every_finfet_in_a_cell_carries_its_junctions(netlists, cell):
    for block in netlists[cell].values():
        for line in finfet_lines(block):
            for key in JUNCTIONS:
                assert re.search(rf"(?i)\b{key}=\S", line), f"{cell}: no {key}: {line}"


@pytest.mark.parametrize("deck", sorted(str(path.relative_to(ROOT)) for path in
                                        list((ROOT / "blocks").glob("*.spice")) + list((ROOT / "benches").glob("*.sp"))))
def test_every_finfet_above_the_cells_carries_its_junctions(deck):
    for line in finfet_lines((ROOT / deck).read_text()):
        for key in JUNCTIONS:
            assert re.search(rf"(?i)\b{key}=\S", line), f"{deck}: no {key}: {line}"


def test_a_finfet_without_junctions_is_found():
    assert finfet_lines("N1 d g s b nmos_lvt l=20n nfin=3\nC1 a b 1f\n") == ["N1 d g s b nmos_lvt l=20n nfin=3"]


@pytest.mark.parametrize("cell", CELLS)
def test_every_ideal_capacitor_follows_the_corner(netlists, cell):
    for block in netlists[cell].values():
        for line in subckt_lines(block):
            if line[0] in "Cc":
                assert "cap_scale" in line, line


@pytest.mark.parametrize("cell", CELLS)
def test_every_device_has_its_reason_beside_it(cell):
    text = (ROOT / "cells" / f"{cell}.sch").read_text()
    devices = len(re.findall(r"^C \{asap7_[np]fet\.sym\}", text, re.M))
    notes = len(re.findall(r"^T \{", text, re.M))
    assert notes >= devices, f"{cell}: {devices} devices, {notes} text notes"


def test_capacitors_in_the_blocks_follow_the_corner():
    for name in ("ring.spice", "kokinj.spice"):
        for line in (ROOT / "blocks" / name).read_text().split("\n"):
            if re.match(r"(?i)^c\w*\s", line):
                assert "cap_scale" in line, line
                assert "wire_scale" in line or "load" in line.lower(), line


@pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending, device_budget): the deck holds 666 FinFETs, "
                   "the pulse generator's two edge copies and eight-bit trim, the divider (127), the ring's bank "
                   "and fine units (192), the two detectors (146) and the 26 dummy gates that even the ring's loads")
def test_the_transistor_deck_stays_within_its_device_budget(netlists):
    """The architecture's simulation budget: about 400 FinFET instances in the whole deck."""
    def count(cell, seen=()):
        block = netlists_all[cell]
        total = 0
        for line in subckt_lines(block):
            words = [word for word in line.split() if "=" not in word]
            if re.search(r"\s[np]mos_\w+", line):
                total += 1
            elif line[0] in "Xx":
                total += count(words[-1].lower())
        return total

    netlists_all = {name: block for blocks in netlists.values() for name, block in blocks.items()}
    ring = (ROOT / "blocks" / "ring.spice").read_text()
    netlists_all["ring"] = re.search(r"(?ims)^\.subckt\s+ring\b.*?^\.ends", ring)[0]
    top = (ROOT / "blocks" / "kokinj.spice").read_text()
    netlists_all["kokinj"] = re.search(r"(?ims)^\.subckt\s+kokinj\b.*?^\.ends", top)[0]
    total = count("kokinj")
    print(f"FinFET instances in the whole deck: {total}")
    assert total <= 400


RING_NODES = ("p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3")


def top_deck():
    return re.search(r"(?ims)^\.subckt\s+kokinj\b.*?^\.ends", (ROOT / "blocks" / "kokinj.spice").read_text())[0]


def gate_loads(netlists, deck=None):
    """Per ring node of a deck (the whole deck unless given): the (model, fins) of every device gate
    on it, through the cells that it instantiates on the ring and its own dummy devices."""
    cells = {name: block for blocks in netlists.values() for name, block in blocks.items()}
    top = top_deck() if deck is None else deck
    loads = {node: [] for node in RING_NODES}
    for line in subckt_lines(top):
        words = [word for word in line.split() if "=" not in word]
        if line[0] in "Nn" and words[2] in loads:
            loads[words[2]].append((words[5].lower(), re.search(r"nfin=\{?\s*(\d+)", line)[1]))
        elif line[0] in "Xx" and words[-1].lower() in ("bbpd", "div", "outbuf"):
            block = cells[words[-1].lower()]
            ports = [w for w in block.replace("\n+", " ").split("\n")[0].split()[2:] if "=" not in w]
            for port, net in zip(ports, words[1:-1]):
                if net not in loads:
                    continue
                for inner in subckt_lines(block):
                    parts = inner.split()
                    if re.search(r"\s[np]mos_\w+", inner) and parts[2] == port:
                        loads[net].append((parts[5].lower(), re.search(r"nfin=\{?\s*(\d+)", inner)[1]))
    return {node: sorted(found) for node, found in loads.items()}


def test_every_ring_node_carries_the_same_gate_load(netlists):
    loads = gate_loads(netlists)
    assert loads["p1"] and loads["p3"] and loads["p2"], "the detector sits on p1 and p3, the divider on p2"
    for node in RING_NODES:
        assert loads[node] == loads["p0"], f"{node}: {loads[node]} against p0: {loads['p0']}"


def test_the_gate_load_check_sees_a_missing_dummy(netlists, monkeypatch):
    text = (ROOT / "blocks" / "kokinj.spice").read_text()
    dummy = next(line for line in text.split("\n") if re.match(r"N\S+ \S+ n3 ", line))
    real = Path.read_text
    monkeypatch.setattr(Path, "read_text", lambda self, *a, **k: real(self, *a, **k).replace(dummy + "\n", "")
                        if self.name == "kokinj.spice" else real(self, *a, **k))
    loads = gate_loads(netlists)
    assert loads["n3"] != loads["p0"]


def test_the_two_detectors_take_the_odd_and_the_even_pairs_with_their_quadratures():
    lines = [line for line in subckt_lines(top_deck()) if line.split()[-1].lower() == "bbpd"]
    # clk sel inp inn qp qn early_r early_f vdd vss
    taps = sorted(tuple(line.split()[1:9]) for line in lines)
    assert taps == [("smp", "rise", "p0", "n0", "p2", "n2", "early_even_r", "early_even_f"),
                    ("smp", "rise", "p1", "n1", "p3", "n3", "early_odd_r", "early_odd_f")]


def test_the_ring_tuning_deck_loads_the_ring_as_the_whole_deck(netlists):
    sweep = gate_loads(netlists, (ROOT / "benches" / "ring_sweep.sp").read_text())
    top = gate_loads(netlists)
    for node in RING_NODES:
        assert sweep[node] == top[node], f"{node}: {sweep[node]} in the tuning deck against {top[node]}"


# ---- WIRE COMPENSATION OF THE BANK AND THE FINE LOAD ----

def ring_unit_loads(text, wire_scale, cap_scale=1.0):
    """The ring block's bank and fine units with every parameter evaluated at the given scales: the
    least bit's explicit capacitor and fixed parasitic per kind ('bank': c, bank_xpar; 'fine': cp,
    fine_xpar), and per unit (kind, weight, explicit capacitance), all in fF."""
    block = re.search(r"(?ims)^\.subckt\s+ring\b.*?^\.ends", text)[0]
    values = {"wire_scale": wire_scale, "cap_scale": cap_scale}

    def value(expression):
        expression = re.sub(r"(\d)f\b", r"\1e-15", expression.strip("{}"))
        return eval(expression, {}, dict(values))

    for name, expression in re.findall(r"(?im)^\.param\s+(\w+)=(\S+)", block):
        values[name] = value(expression)
    units = []
    for line in subckt_lines(block):
        match = re.match(r"(?i)x([bf])(\d)\S*\s.*\b(c|cp)=(\{[^}]*\}|\S+)", line)
        if match:
            units.append(("bank" if match[1].lower() == "b" else "fine", 2 ** int(match[2]), 1e15 * value(match[4])))
    fixed = {"bank": 1e15 * values["bank_xpar"], "fine": 1e15 * values["fine_xpar"]}
    return units, fixed


@pytest.mark.parametrize("wire_scale, cap_scale", [(1.0, 1.0), (2.0, 1.0), (1.0, 1.1), (2.0, 0.9)])
def test_bank_and_fine_units_are_exact_binary_copies_at_every_scale(wire_scale, cap_scale):
    units, fixed = ring_unit_loads((ROOT / "blocks" / "ring.spice").read_text(), wire_scale, cap_scale)
    least = {kind: c for kind, weight, c in units if weight == 1}
    assert len([u for u in units if u[0] == "bank"]) == 7 * 8 and len([u for u in units if u[0] == "fine"]) == 10 * 8
    for kind, weight, c in units:
        # each unit carries its own fixed parasitic inside the cell: the explicit part makes up the rest
        assert c + fixed[kind] == pytest.approx(weight * (least[kind] + fixed[kind]), rel=1e-9), (kind, weight)


def test_the_compensation_carries_wire_scale():
    text = (ROOT / "blocks" / "ring.spice").read_text()
    for cap_scale in (0.9, 1.0, 1.1):
        _, one = ring_unit_loads(text, 1.0, cap_scale)
        _, two = ring_unit_loads(text, 2.0, cap_scale)
        for kind in ("bank", "fine"):
            # times cap_scale in the cell: the wire part grows by the cell's own 0.15 fF
            assert (two[kind] - one[kind]) * cap_scale == pytest.approx(0.15 * cap_scale, rel=1e-9), kind


def test_the_compensation_check_sees_a_fixed_wire_term():
    text = (ROOT / "blocks" / "ring.spice").read_text()
    fixed = re.sub(r"(?m)^(\.param bank_xpar=)\S+", r"\g<1>0.213f", text)
    assert fixed != text
    _, one = ring_unit_loads(fixed, 1.0)
    _, two = ring_unit_loads(fixed, 2.0)
    assert two["bank"] - one["bank"] != pytest.approx(0.15, rel=1e-9)
