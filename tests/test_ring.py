# Integration test of the oscillator bench's settings

import math
import tomllib
from pathlib import Path

import pytest

import osc
import spice_run
import waveform

ROOT = Path(__file__).resolve().parent.parent
INDUCTANCE = 2.932e-9
CAPACITANCE = 1.500e-12


def ring(folder, step):
    """Frequency of an ideal LC ring run with the bench's integration method, options and step."""
    options = tomllib.loads((ROOT / "signoff/pavpierce.toml").read_text())["spice"]["options"]
    table = folder / f"ring_{step:g}.txt"
    deck = folder / f"ring_{step:g}.sp"
    deck.write_text("\n".join([
        "* ideal LC ring",
        f".option {options}",
        ".option method=trap",
        f"l1 tank 0 {INDUCTANCE:g}",
        f"c1 tank 0 {CAPACITANCE:g}",
        "i1 0 tank pwl(0 0 1n 0 1.1n 1m 1.2n 0)",
        ".control",
        "save v(tank)",
        f"tran {step:g} 60n 0 {step:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {table.name} v(tank)",
        ".endc",
        ".end",
        "",
    ]))
    spice_run.run(deck, folder / f"ring_{step:g}.log")
    data = spice_run.read_table(table, ["v(tank)"])
    return waveform.frequency(data["time"], data["v(tank)"], 10e-9, 60e-9)


def test_ring_reads_2400_mhz(tmp_path):
    print("ring: 2.932 nH and 1.500 pF at the bench's step")
    exact = 1 / (2 * math.pi * math.sqrt(INDUCTANCE * CAPACITANCE))
    measured = ring(tmp_path, osc.STEP)
    print(f"ring: {measured / 1e6:.3f} MHz against {exact / 1e6:.3f} MHz")
    assert measured == pytest.approx(2.4000e9, rel=5e-4)


def test_ring_moves_little_at_half_the_step(tmp_path):
    print("ring: the bench's step against half of it")
    assert ring(tmp_path, osc.STEP / 2) == pytest.approx(ring(tmp_path, osc.STEP), rel=5e-4)
