# Bias bench figure tests

from pathlib import Path

import numpy as np
import pytest

import bias
import spice_run
import waveform

CASES = Path(__file__).resolve().parent / "cases"


def test_loop_startup_and_offsets_of_a_known_run():
    print("bias: loop error 4 mV + 0.5 V exp(-t / 100 ns) from 50 ns, pin 0.3 mV high")
    found = bias.transient_figures(CASES / "bias_tran_good.txt")
    # the error enters 5 mV of its final value after 100 ns ln(100)
    assert found["t_loop_ns"] == pytest.approx(100 * np.log(100) - 0.05, abs=1.0)
    assert found["loop_error_mv"] == pytest.approx(4.0, abs=0.01)
    assert found["iref_offset_mv"] == pytest.approx(0.3, rel=1e-6)


@pytest.mark.parametrize("name, error", [
    ("bias_tran_unsettled.txt", waveform.MeasureError),
    ("bias_tran_garbled.txt", spice_run.SimulationError),
    ("no_such_table.txt", spice_run.SimulationError),
])
def test_bad_transients_fail(name, error):
    print(f"bias: {name}")
    with pytest.raises(error):
        bias.transient_figures(CASES / name)


def single_pole_margin():
    return 180 - np.degrees(np.arctan(np.sqrt(99)))


@pytest.mark.parametrize("folder, lower", [("bias_loop", "idle"), ("bias_loop_swapped", "run")])
def test_loop_margin_is_the_lower_state(folder, lower):
    print(f"bias: gain 10, pole at 100 kHz, and a second pole at 2 MHz in the {lower} state")
    found = bias.loop_figures(CASES / folder)
    higher = "run" if lower == "idle" else "idle"
    assert found[f"loop_ugf_{higher}_mhz"] == pytest.approx(0.1 * np.sqrt(99), rel=0.01)
    assert found[f"loop_pm_{higher}_deg"] == pytest.approx(single_pole_margin(), abs=0.2)
    assert found[f"loop_pm_{lower}_deg"] < single_pole_margin() - 15
    assert found["loop_pm_deg"] == found[f"loop_pm_{lower}_deg"]


def test_a_missing_state_fails():
    print("bias: the osc_en-low loop was not written")
    with pytest.raises(spice_run.SimulationError):
        bias.loop_figures(CASES / "bias_loop_missing")
