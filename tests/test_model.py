# Pierce equation tests against a worked example

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import pierce

# Low-power radio design for the IoT, Exercise 10, Problem 1: f0 = 2.4 GHz, C1 = C2 = C3 = 1 pF, Q = 10,
# -112.37 dBc/Hz at 1 MHz, gamma = 1.2 and n = 1.3.
F0 = 2.4e9
C = 1e-12
Q = 10
N = 1.3
# The example's Icrit implies UT = 25.875 mV, 0.09 % above kT/q at 300 K, hence the 0.1 % tolerance.
UT_EXAMPLE = 304.345e-6 / (9.048e-3 * N)
TOLERANCE = 1e-3


def test_inductance():
    print("model: inductance of the example")
    assert pierce.inductance(F0, C, C, C) == pytest.approx(2.932e-9, rel=TOLERANCE)


def test_gmcrit_and_icrit():
    print("model: Gmcrit and Icrit of the example")
    gm = pierce.gmcrit(F0, Q, C, C, C)
    assert gm == pytest.approx(9.048e-3, rel=TOLERANCE)
    assert pierce.icrit(gm, N, pierce.thermal_voltage(300)) == pytest.approx(304.345e-6, rel=TOLERANCE)


def test_amplitude_from_phase_noise():
    print("model: amplitude for -112.37 dBc/Hz")
    amplitude = pierce.amplitude_for_phase_noise(-112.37, 1e6, F0, Q, C, C, C, 1.2, 300)
    assert amplitude == pytest.approx(100.058e-3, rel=TOLERANCE)


def test_chi_and_bias_current():
    print("model: chi and Ib of the example")
    x = 100.058e-3 / (N * UT_EXAMPLE)
    assert x == pytest.approx(2.975, rel=TOLERANCE)
    assert pierce.chi(x) == pytest.approx(1.84, abs=0.005)
    assert pierce.bias_for_amplitude(100.058e-3, 9.048e-3, N, UT_EXAMPLE) == pytest.approx(559.995e-6, rel=TOLERANCE)


def test_chi_limits():
    print("model: chi near 0 and at large x")
    assert pierce.chi(1e-4) == pytest.approx(1.0, rel=1e-6)
    assert pierce.chi(50) == pytest.approx(50 / 2 * (1 + 1 / 100), rel=1e-3)
    with pytest.raises(ValueError):
        pierce.chi(0)


def test_amplitude_inverts_bias():
    print("model: amplitude from bias, both ways")
    for amplitude in (0.05, 0.15, 0.3):
        bias = pierce.bias_for_amplitude(amplitude, 11e-3, 2.7, 0.02586)
        assert pierce.amplitude_for_bias(bias, 11e-3, 2.7, 0.02586) == pytest.approx(amplitude, rel=1e-6)
    assert pierce.amplitude_for_bias(0.5e-3, 11e-3, 2.7, 0.02586) == 0.0
