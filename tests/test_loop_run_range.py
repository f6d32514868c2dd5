import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop_run  # noqa: E402
from simulate import Corner, SimulationFailed  # noqa: E402


class DeckCatcher:
    """Stands in for a session: keeps each deck's text, then fails the run as ngspice would."""

    def __init__(self, tmp_path):
        self.folder = tmp_path
        self.corner = Corner.from_limits("ff")
        self.decks = {}

    def run(self, text, name=None, **kw):
        self.decks[name] = text
        raise SimulationFailed(f"{name}.sp: Timestep too small")


def test_range_deck_runs_at_trtol_one(tmp_path):
    session = DeckCatcher(tmp_path)
    with pytest.raises(SimulationFailed):
        loop_run.find_codes(session, 16, width=6)
    deck = session.decks["top_range_r16"]
    assert ".options trtol=1" in deck
    assert deck.index(".options trtol=1") < deck.index(".control")
    # the width code reaches the deck's w pins: 6 = 110
    assert "vc_w2 w2 0 {1*vdd}" in deck and "vc_w1 w1 0 {1*vdd}" in deck and "vc_w0 w0 0 {0*vdd}" in deck


def test_speed_deck_holds_the_logics_fixed_code_with_injection_off(tmp_path):
    session = DeckCatcher(tmp_path)
    with pytest.raises(SimulationFailed):
        loop_run.fixed_code_speed(session)
    deck = session.decks["width_speed"]
    # the speed count's deck at ngspice's own trtol: the fixed code is the ring's fastest, clear of the ff stop
    assert deck.index(".options trtol=7") < deck.index(".control") and "trtol=1" not in deck
    assert "Vbank6 bank6 0 pwl(0 {0*vdd})" in deck and "Vfine9 fine9 0 pwl(0 {0*vdd})" in deck
    assert "Vbank0 bank0 0 pwl(0 {0*vdd})" in deck and "Vfine0 fine0 0 pwl(0 {0*vdd})" in deck
    assert "vc_inj_en inj_en 0 {0*vdd}" in deck


def test_fine_deck_runs_at_trtol_one(tmp_path):
    session = DeckCatcher(tmp_path)
    with pytest.raises(SimulationFailed):
        loop_run.refine_codes(session, 20, 16, 0.3e-9, width=1)
    deck = session.decks["top_fine_r16_b20"]
    assert deck.index(".options trtol=1") < deck.index(".control")
    assert "vc_w2 w2 0 {0*vdd}" in deck and "vc_w1 w1 0 {0*vdd}" in deck and "vc_w0 w0 0 {1*vdd}" in deck


def test_alignment_deck_takes_the_width_code(tmp_path):
    session = DeckCatcher(tmp_path)
    with pytest.raises(SimulationFailed):
        loop_run.measure_alignment(session, 20, 500, 16, name="top_align_r16", width=4)
    deck = session.decks["top_align_r16"]
    assert deck.index(".options trtol=1") < deck.index(".control")
    assert "vc_w2 w2 0 {1*vdd}" in deck and "vc_w1 w1 0 {0*vdd}" in deck and "vc_w0 w0 0 {0*vdd}" in deck


class SlowSession(DeckCatcher):
    def run(self, text, name=None, timeout_minutes=60, **kw):
        self.decks[name] = text
        raise loop_run.subprocess.TimeoutExpired(["ngspice", "-b", f"{name}.sp"], timeout_minutes * 60)


def test_loop_deck_past_its_time_limit_fails_as_a_simulation(tmp_path, monkeypatch):
    monkeypatch.setattr(loop_run, "link_logic", lambda folder: None)
    session = SlowSession(tmp_path)
    writes = loop_run.warm_start_writes({16: {"bank": 19, "fine": 397, "gain": 4.25e-5, "trim": 33}}, 16, 3, 0, 64)
    with pytest.raises(SimulationFailed, match="after 7 minutes"):
        loop_run.run_deck(session, writes, 4, name="loop_r16", minutes=7)
