# Bessel bias tests

import os
import subprocess
import sys
from pathlib import Path

import pytest
from scipy.special import i0, i1

import core_design
import spice_run

CASES = Path(__file__).resolve().parent / "cases"
BENCHES = Path(__file__).resolve().parent.parent / "benches"


def test_bias_at_150_mv():
    print("core design: Gmcrit 9.048 mS, n 1.3, UT 25.875 mV")
    found = core_design.design(spice_run.read_values((CASES / "log_core_op.txt").read_text()))
    x = 0.150 / (1.3 * 25.875e-3)
    chi = x * i0(x) / (2 * i1(x))
    assert found["x_target"] == pytest.approx(x, rel=1e-9)
    assert found["icrit_ua"] == pytest.approx(304.35, rel=1e-4)
    assert found["ib_target_ua"] == pytest.approx(304.35 * chi, rel=1e-4)
    assert found["ib_offset_pct"] == pytest.approx(100 * (800 / (304.35 * chi) - 1), rel=1e-3)


def test_bessel_amplitude_rises_with_current():
    print("core design: 800 uA lies above the 150 mV bias, so its amplitude is higher")
    found = core_design.design(spice_run.read_values((CASES / "log_core_op.txt").read_text()))
    assert found["ib_target_ua"] < 800
    assert 150 < found["amp_bessel_mv"] < 200


def test_missing_slope_fails():
    print("core design: no n_eff printed")
    with pytest.raises(spice_run.SimulationError):
        core_design.design(spice_run.read_values((CASES / "log_core_op_no_slope.txt").read_text()))


@pytest.mark.parametrize("bench", ["core_op.py", "core_noise.py", "bias.py"])
def test_command_benches_fail_outside_signoff(tmp_path, bench):
    print(f"{bench}: run with no signoff environment")
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(BENCHES / bench)], env=environment, cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0
    assert "failed" in done.stderr
