# Oscillator bench figure tests on a synthetic run

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import osc
import waveform

STEP = 2e-12
TOLD = {"vdd": 1.2, "vdd_lo": 1.08, "vdd_hi": 1.32}


def synthetic(final_hz, low_hz, high_hz, amplitude=0.18, tau=4e-9):
    """A gate that grows from osc_en at 2 ns, then sits at other frequencies in the two supply windows."""
    time = np.arange(1, int(osc.HIGH_MEASURE[1] / STEP) + 2) * STEP
    frequency = np.where(time < osc.LOW_RAMP[1], final_hz, np.where(time < osc.HIGH_RAMP[1], low_hz, high_hz))
    phase = 2 * np.pi * np.cumsum(frequency) * STEP
    start = osc.ENABLE_AT + osc.EDGE / 2
    envelope = np.where(time > start, amplitude * (1 - np.exp(-(time - start) / tau)), 0.0)
    gate = 0.5 + envelope * np.sin(phase)
    return {
        "time": time,
        "v(tank_g)": gate,
        "v(tank_d)": 1.0 - gate,
        "v(osc_en)": np.clip((time - osc.ENABLE_AT) / osc.EDGE, 0, 1) * TOLD["vdd"],
        "v(lo)": np.where(np.sin(phase) > 0, 1.2, 0.0) * (time > start),
        "i(vsupply)": np.full_like(time, -2.0e-3),
    }


def test_figures_of_a_known_run():
    print("osc figures: 2.41 GHz, 180 mV, 4 ns growth, falling push")
    found = osc.figures(TOLD, 3, synthetic(2.41e9, 2.401e9, 2.399e9), push=True)
    assert found["f0_mhz"] == pytest.approx(2410, rel=1e-4)
    assert found["f0_error_pct"] == pytest.approx(0.4167, rel=1e-2)
    assert found["f0_offset_pct"] == pytest.approx(0.4167, rel=1e-2)
    assert found["amp_gate_mv"] == pytest.approx(180, rel=2e-3)
    assert found["t90_ns"] == pytest.approx(4 * np.log(10), abs=0.4)
    assert found["idd_ma"] == pytest.approx(2.0, rel=1e-6)
    assert found["lo_swing_pct"] == pytest.approx(100, rel=1e-6)
    assert found["push_signed_mhz_per_v"] == pytest.approx(-2 / 0.24, rel=1e-2)
    assert found["push_mhz_per_v"] == pytest.approx(2 / 0.24, rel=1e-2)


def test_figures_below_target_keep_positive_errors():
    print("osc figures: 2.38 GHz and a rising push")
    found = osc.figures(TOLD, 0, synthetic(2.38e9, 2.379e9, 2.381e9), push=True)
    assert found["f0_error_pct"] == pytest.approx(0.8333, rel=1e-2)
    assert found["f0_offset_pct"] == pytest.approx(-0.8333, rel=1e-2)
    assert found["push_mhz_per_v"] == pytest.approx(2 / 0.24, rel=1e-2)
    assert found["push_signed_mhz_per_v"] > 0


def test_mismatch_sample_skips_the_push():
    print("osc figures: no push in a mismatch sample")
    found = osc.figures(TOLD, 3, synthetic(2.41e9, 2.41e9, 2.41e9), push=False)
    assert "push_mhz_per_v" not in found
    assert found["amp_gate_mv"] == pytest.approx(180, rel=2e-3)


def test_figures_fail_without_oscillation():
    print("osc figures: a quiet tank")
    data = synthetic(2.41e9, 2.41e9, 2.41e9, amplitude=0.0)
    with pytest.raises(waveform.MeasureError):
        osc.figures(TOLD, 3, data, push=True)


def test_bench_fails_outside_signoff(tmp_path):
    print("osc: run with no signoff environment")
    bench = Path(__file__).resolve().parent.parent / "benches/osc.py"
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(bench)], env=environment, cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0
    assert "f0_mhz" not in done.stdout


def test_figures_refuse_an_unsettled_amplitude():
    print("osc figures: an amplitude still growing across its window")
    with pytest.raises(waveform.MeasureError):
        osc.figures(TOLD, 3, synthetic(2.41e9, 2.41e9, 2.41e9, tau=25e-9), push=True)


def test_small_signal_deck_sets_every_code():
    print("osc: the small-signal deck steps the bank through all eight codes")
    told = {"corner": "tt", "header": "header.spice", "netlist": "cells.spice", "vdd": 1.2}
    text = osc.small_signal_deck(told)
    for code in range(8):
        assert f'echo "f_small_code{code} = $&f_small"' in text
        assert f"alter vbank2_level dc = {(code >> 2) * 1.2:g}" in text
    assert "vbank0_level bank0_drive 0 dc 0" in text


def test_only_changing_pins_follow_vdd_by_a_product():
    print("osc: steady pins and bank levels are linear sources, osc_en alone follows vdd through a product")
    told = {"corner": "tt", "header": "header.spice", "netlist": "cells.spice", "vdd": 1.2}
    steady = osc.small_signal_deck(told)
    assert "v(vdd)*v(" not in steady
    assert "bbank1" not in steady and "vbank1_level bank1_drive 0 dc 0" in steady
    lines = osc.circuit(told, "transient", [(0.0, 1.2)], [(0.0, 3)], [(0.0, 0), (osc.ENABLE_AT, 1)])
    text = "\n".join(lines)
    assert text.count("v(vdd)*v(") == 1
    assert "bosc_en osc_en_drive 0 v=v(vdd)*v(osc_en_logic)" in text
    assert "bbank2 bank2_drive 0 v=0" in text
    assert "bbank1 bank1_drive 0 v=v(vdd)" in text


def test_dac_code_sets_its_pins():
    print("osc: DAC code 12 drives dac3 and dac2 high, dac1 and dac0 low, and code 8 by default")
    told = {"corner": "tt", "header": "header.spice", "netlist": "cells.spice", "vdd": 1.2}
    text = "\n".join(osc.circuit(told, "transient", [(0.0, 1.2)], [(0.0, 3)], [(0.0, 0)], dac_code=12))
    for bit, high in ((3, True), (2, True), (1, False), (0, False)):
        assert f"bdac{bit} dac{bit}_drive 0 v={'v(vdd)' if high else '0'}" in text
    default = "\n".join(osc.circuit(told, "transient", [(0.0, 1.2)], [(0.0, 3)], [(0.0, 0)]))
    assert "bdac3 dac3_drive 0 v=v(vdd)" in default and "bdac2 dac2_drive 0 v=0" in default
