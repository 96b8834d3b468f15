# Linear solver choice of the decks

from pathlib import Path

import pytest

import bias
import core_noise
import core_op
import osc
import spice_run

ROOT = Path(__file__).resolve().parent.parent
TOLD = {"corner": "tt", "header": "header.spice", "netlist": "cells.spice", "vdd": 1.2, "vdd_lo": 1.08,
        "vdd_hi": 1.32, "step": 4e-12}


def selects_klu(text):
    return any(line.split()[:2] == [".option", "klu"] for line in text.lower().split("\n") if line.strip())


def test_decks_on_the_extracted_core_select_klu():
    print("solver: the osc transient and small-signal decks, core_op, bank, core_small and system select KLU")
    assert selects_klu(osc.transient_deck(TOLD, 3, push=True))
    assert selects_klu(osc.small_signal_deck(TOLD))
    assert selects_klu(core_op.DECK)
    for name in ("system.sp", "bank.sp", "core_small.sp"):
        assert selects_klu((ROOT / "benches" / name).read_text()), name


def test_noise_and_bias_decks_keep_sparse():
    print("solver: no .noise deck selects KLU, nor the bias deck on the capacitance-only leaves")
    assert not selects_klu(core_noise.DECK)
    assert not selects_klu(bias.DECK)
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        text = deck.read_text()
        if "noise " in text.lower():
            assert not selects_klu(text), deck.name


def test_the_check_reads_an_option_line():
    print("solver: a commented option is not a choice")
    assert selects_klu("* bench\n.option klu\n")
    assert not selects_klu("* .option klu\n.option method=trap\n")


class FakeRun:
    """Stands in for spice_run.run: fails the first deck with the given log, and passes later ones."""

    def __init__(self, first_log):
        self.first_log = first_log
        self.decks = []

    def __call__(self, deck, log):
        self.decks.append((Path(deck), Path(deck).read_text()))
        if len(self.decks) == 1 and self.first_log is not None:
            Path(log).write_text(self.first_log)
            raise spice_run.SimulationError("first run failed")
        Path(log).write_text("value = 1\n")
        return "value = 1\n"


@pytest.fixture
def deck(tmp_path):
    path = tmp_path / "small.sp"
    path.write_text("* small\n.option klu\n.control\nop\n.endc\n.end\n")
    return path


def test_a_failed_klu_operating_point_runs_again_with_sparse(deck, monkeypatch):
    print("solver: KLU's operating point fell back to a transient one, so the copy runs with Sparse")
    fake = FakeRun("Note: Transient op started\n")
    monkeypatch.setattr(spice_run, "run", fake)
    assert spice_run.run_klu_first(deck, deck.with_suffix(".log")) == "value = 1\n"
    assert len(fake.decks) == 2
    assert selects_klu(fake.decks[0][1])
    assert fake.decks[1][0].name == "small_sparse.sp"
    assert not selects_klu(fake.decks[1][1])


def test_other_failures_are_not_retried(deck, monkeypatch):
    print("solver: a missing vector is a failure of the deck, not of KLU")
    fake = FakeRun("Error: no such vector v(nowhere)\n")
    monkeypatch.setattr(spice_run, "run", fake)
    with pytest.raises(spice_run.SimulationError):
        spice_run.run_klu_first(deck, deck.with_suffix(".log"))
    assert len(fake.decks) == 1


def test_a_deck_without_klu_is_refused(tmp_path, monkeypatch):
    print("solver: a deck that does not select KLU is refused")
    path = tmp_path / "plain.sp"
    path.write_text("* plain\n.control\nop\n.endc\n.end\n")
    monkeypatch.setattr(spice_run, "run", FakeRun(None))
    with pytest.raises(spice_run.SimulationError):
        spice_run.run_klu_first(path, tmp_path / "plain.log")
