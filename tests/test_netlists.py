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
    "pulsegen": "ref w2 w1 w0 trim3 trim2 trim1 trim0 en pulse smp rclk vdd vss",
    "bbpd": "clk inp inn qp qn early vdd vss",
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
    head = netlists[cell][cell].split("\n")[0].split()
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


@pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending, device_budget): the deck holds 479 FinFETs, "
                   "the divider (127) and the ring's bank and fine units (192) over their shares")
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
