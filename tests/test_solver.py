# Linear solver choice of the decks

from pathlib import Path

import bias
import core_noise
import osc

ROOT = Path(__file__).resolve().parent.parent
TOLD = {"corner": "tt", "header": "header.spice", "netlist": "cells.spice", "vdd": 1.2, "vdd_lo": 1.08,
        "vdd_hi": 1.32, "step": 4e-12}


def selects_klu(text):
    return any(line.split()[:2] == [".option", "klu"] for line in text.lower().split("\n") if line.strip())


def test_transients_on_the_extracted_core_select_klu():
    print("solver: the osc transient and the system deck select KLU")
    assert selects_klu(osc.transient_deck(TOLD, 3, push=True))
    assert selects_klu((ROOT / "benches/system.sp").read_text())


def test_the_bias_deck_keeps_sparse():
    print("solver: the bias deck, whose powered-down operating point KLU lost at ss_cold, keeps Sparse")
    assert not selects_klu(bias.DECK)


def test_noise_and_small_signal_decks_keep_sparse():
    print("solver: no .noise deck and no small-signal deck selects KLU")
    assert not selects_klu(core_noise.DECK)
    assert not selects_klu(osc.small_signal_deck(TOLD))
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        text = deck.read_text()
        if "noise " in text.lower():
            assert not selects_klu(text), deck.name


def test_the_check_reads_an_option_line():
    print("solver: a commented option is not a choice")
    assert selects_klu("* bench\n.option klu\n")
    assert not selects_klu("* .option klu\n.option method=trap\n")
