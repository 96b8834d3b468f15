# Pierce equation tests against a worked example

import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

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


# Coil of the benches: 2.932 nH with the series loss of Q = 10 at 2.40 GHz
COIL_H = 2.932e-9
COIL_OHMS = 4.4214


def determinant(c1, c2, c3, frequency, gm):
    """det(Y) of the Pierce network with gm from gate to drain, written out node by node."""
    omega = 2 * math.pi * frequency
    coil = 1 / (COIL_OHMS + 1j * omega * COIL_H)
    across = 1j * omega * c3 + coil
    return np.linalg.det(np.array([[1j * omega * c1 + across, -across],
                                   [gm - across, 1j * omega * c2 + across]]))


def test_network_with_equal_capacitors():
    print("model: network of C1 = C2 = C3 = 1 pF with the Q = 10 coil")
    frequency, gm = pierce.oscillation(pierce.tank(C, 0, C, 0, C, 0), COIL_H, COIL_OHMS, 1.5e9, 3.5e9)
    assert frequency == pytest.approx(2.425e9, rel=1e-3)
    assert gm == pytest.approx(9.65e-3, rel=1e-3)
    scale = (2 * math.pi * frequency * C) ** 2
    assert abs(determinant(C, C, C, frequency, gm)) < 1e-9 * scale
    assert abs(determinant(C, C, C, frequency, 1.01 * gm)) > 1e-4 * scale
    assert abs(determinant(C, C, C, 1.001 * frequency, gm)) > 1e-4 * scale


def test_network_lossless_limit():
    print("model: network against the closed forms as the coil's loss vanishes")
    for quality, tolerance in ((1e3, 1e-4), (1e4, 1e-4)):
        ohms = 2 * math.pi * F0 * COIL_H / quality
        frequency, gm = pierce.oscillation(pierce.tank(C, 0, C, 0, C, 0), COIL_H, ohms, 1.5e9, 3.5e9)
        closed = 1 / (2 * math.pi * math.sqrt(COIL_H * 1.5 * C))
        assert frequency == pytest.approx(closed, rel=tolerance)
        assert gm == pytest.approx(pierce.gmcrit(closed, quality, C, C, C), rel=tolerance)


def test_network_shunt_loss_raises_gmcrit():
    print("model: a gate-side conductance adds to Gmcrit")
    _, bare = pierce.oscillation(pierce.tank(C, 0, C, 0, C, 0), COIL_H, COIL_OHMS, 1.5e9, 3.5e9)
    _, lossy = pierce.oscillation(pierce.tank(C, 1e-3, C, 0, C, 0), COIL_H, COIL_OHMS, 1.5e9, 3.5e9)
    assert lossy > bare + 0.5e-3


def test_network_without_oscillation_fails():
    print("model: a band with no oscillation")
    with pytest.raises(ValueError):
        pierce.oscillation(pierce.tank(C, 0, C, 0, C, 0), COIL_H, COIL_OHMS, 3.0e9, 3.5e9)
    with pytest.raises(ValueError):
        pierce.oscillation(pierce.tank(C, 0, C, 0, C, 0), COIL_H, COIL_OHMS, 3.0e9, 2.0e9)
    with pytest.raises(ValueError):
        pierce.oscillation(lambda frequency: np.full((2, 2), np.nan), COIL_H, COIL_OHMS, 2.0e9, 3.0e9)


def test_drain_ratio_of_a_lossless_network():
    print("model: k = C1 / C2 at resonance, for C1 = 2 pF, C2 = 1 pF and the two swapped, then a gate loss")
    # At resonance the coil and C3 leave j omega C1 C2 / (C1 + C2) across, so k = (G1 + j omega C1) / that - 1.
    ohms = 2 * math.pi * F0 * COIL_H / 1e6
    for c1, c2 in ((2 * C, C), (C, 2 * C)):
        series = c1 * c2 / (c1 + c2)
        frequency = 1 / (2 * math.pi * math.sqrt(COIL_H * (C + series)))
        ratio = pierce.drain_ratio(pierce.tank(c1, 0, c2, 0, C, 0), COIL_H, ohms, frequency)
        assert ratio.real == pytest.approx(c1 / c2, rel=1e-5)
        assert abs(ratio.imag) < 1e-5
        ratio = pierce.drain_ratio(pierce.tank(c1, 1e-3, c2, 0, C, 0), COIL_H, ohms, frequency)
        assert ratio.imag == pytest.approx(-1e-3 / (2 * math.pi * frequency * series), rel=1e-4)
    with pytest.raises(ValueError):
        pierce.drain_ratio(lambda frequency: np.full((2, 2), np.inf), COIL_H, COIL_OHMS, F0)


def test_phase_noise_inverts_amplitude():
    print("model: -112.37 dBc/Hz back from the example's 100.058 mV")
    assert pierce.phase_noise(100.058e-3, 1e6, F0, Q, C, C, C, 1.2, 300) == pytest.approx(-112.37, abs=0.01)
    assert pierce.phase_noise(200.116e-3, 1e6, F0, Q, C, C, C, 1.2, 300) == pytest.approx(-112.37 - 6.02, abs=0.01)
    with pytest.raises(ValueError):
        pierce.phase_noise(0.0, 1e6, F0, Q, C, C, C, 1.2, 300)


def test_effective_quality():
    print("model: Q of the example from its Gmcrit, and half the Q from twice the Gmcrit")
    assert pierce.effective_quality(F0, 9.048e-3, C, C, C) == pytest.approx(10, rel=TOLERANCE)
    assert pierce.effective_quality(F0, 2 * 9.048e-3, C, C, C) == pytest.approx(5, rel=TOLERANCE)


def test_figure_of_merit():
    print("model: FoM of -112.37 dBc/Hz at 2.4 GHz and 1 mW, then 2 mW")
    assert pierce.figure_of_merit(-112.37, F0, 1e6, 1e-3) == pytest.approx(-112.37 - 67.604, abs=1e-3)
    assert pierce.figure_of_merit(-112.37, F0, 1e6, 2e-3) == pytest.approx(-112.37 - 67.604 + 3.010, abs=1e-3)
    with pytest.raises(ValueError):
        pierce.figure_of_merit(-112.37, F0, 1e6, 0.0)


def test_curve_of_exponential_device_gives_bessel():
    print("model: current balance on an exponential device against the Bessel ratio")
    thermal = UT_EXAMPLE
    voltage = np.linspace(-0.2, 0.6, 1601)
    current = 1e-9 * np.exp(voltage / (N * thermal))
    for bias in (360e-6, 559.995e-6, 1e-3):
        amplitude, _ = pierce.large_signal(voltage, current, bias, 9.048e-3)
        assert amplitude == pytest.approx(pierce.amplitude_for_bias(bias, 9.048e-3, N, thermal), rel=TOLERANCE)
    amplitude, _ = pierce.large_signal(voltage, current, 559.995e-6, 9.048e-3)
    assert amplitude == pytest.approx(100.058e-3, rel=TOLERANCE)


def test_curve_of_square_law_device():
    print("model: current balance on a square-law device that never cuts off")
    # K (Vov + V cos)^2 averages K (Vov^2 + V^2 / 2) with a fundamental 2 K Vov V, so V^2 = 2 (Ib / K - (Gmcrit / 2 K)^2).
    gain, threshold, bias, gm_critical = 0.05, 0.3, 0.6e-3, 10e-3
    voltage = np.linspace(0, 1, 2001)
    current = gain * np.clip(voltage - threshold, 0, None) ** 2
    amplitude, centre = pierce.large_signal(voltage, current, bias, gm_critical)
    assert amplitude == pytest.approx(math.sqrt(2 * (bias / gain - (gm_critical / (2 * gain)) ** 2)), rel=1e-6)
    assert centre - threshold == pytest.approx(gm_critical / (2 * gain), rel=1e-6)


def test_curve_below_gmcrit_does_not_start():
    print("model: no amplitude where the gm at the bias falls short of Gmcrit")
    voltage = np.linspace(-0.2, 0.6, 801)
    current = 1e-9 * np.exp(voltage / (N * UT_EXAMPLE))
    assert pierce.large_signal(voltage, current, 250e-6, 9.048e-3)[0] == 0.0


def test_curve_garbled_fails():
    print("model: a short, falling, unsorted or broken transfer curve")
    voltage = np.linspace(0, 1, 101)
    current = 1e-3 * voltage ** 2
    for bad_voltage, bad_current in ((voltage[:5], current[:5]), (voltage, current[::-1]), (voltage[::-1], current),
                                     (voltage, np.where(voltage > 0.5, np.nan, current)), (voltage, current[:-1])):
        with pytest.raises(ValueError):
            pierce.large_signal(bad_voltage, bad_current, 0.2e-3, 1e-3)
    with pytest.raises(ValueError):
        pierce.large_signal(voltage, current, 2e-3, 1e-3)


def test_curve_running_off_the_table_fails():
    print("model: an amplitude beyond the swept gate voltage")
    voltage = np.linspace(0, 0.6, 601)
    current = 1e-9 * np.exp(voltage / (N * UT_EXAMPLE))
    with pytest.raises(ValueError):
        pierce.large_signal(voltage, current, 3e-3, 9.048e-3)


# sEKV device of sg13_lv's weak-inversion slope, in saturation with its source at 0 V
EKV_SLOPE = 1.22
EKV_THERMAL = pierce.thermal_voltage(300)
EKV_SPECIFIC = 1e-3
EKV_MARGIN = 1.45


def ekv_current(voltage):
    return EKV_SPECIFIC * np.log1p(np.exp(voltage / (2 * EKV_SLOPE * EKV_THERMAL))) ** 2


# The current balance on the sEKV curve stays within 3 % of the Bessel ratio with n_eff at gm = 1.45 Gmcrit
# (-0.4, -1.2 and -2.2 % at IC 0.1, 1 and 4), while the Bessel ratio with n over-predicts by 10, 21 and 27 %.
@pytest.mark.parametrize("inversion", [0.1, 1.0, 4.0])
def test_ekv_device_follows_effective_slope(inversion):
    print(f"model: sEKV device with n = {EKV_SLOPE} at IC {inversion}, gm = {EKV_MARGIN} Gmcrit")
    voltage = np.linspace(-1.0, 1.5, 5001)
    current = ekv_current(voltage)
    bias = inversion * EKV_SPECIFIC
    gate = brentq(lambda value: ekv_current(value) - bias, -1.0, 1.0, xtol=1e-12)
    step = 1e-6
    gm = (ekv_current(gate + step) - ekv_current(gate - step)) / (2 * step)
    effective = bias / (gm * EKV_THERMAL)
    gm_critical = gm / EKV_MARGIN
    amplitude, _ = pierce.large_signal(voltage, current, bias, gm_critical)
    with_effective = pierce.amplitude_for_bias(bias, gm_critical, effective, EKV_THERMAL)
    with_slope = pierce.amplitude_for_bias(bias, gm_critical, EKV_SLOPE, EKV_THERMAL)
    print(f"  n_eff {effective:.3f}: curve {amplitude * 1e3:.2f} mV, Bessel with n_eff {with_effective * 1e3:.2f} mV, "
          f"with n {with_slope * 1e3:.2f} mV")
    assert effective > EKV_SLOPE
    assert with_effective == pytest.approx(amplitude, rel=0.03)
    assert with_slope > 1.08 * amplitude


# Square-law device with channel-length modulation, Id = K (Vg - VT)^2 (1 + lambda Vd) above VT
SQUARE_GAIN = 0.05
SQUARE_THRESHOLD = 0.3
SQUARE_BIAS = 0.6e-3
SQUARE_GMCRIT = 10e-3
SQUARE_GATE = np.linspace(0, 1, 1001)
SQUARE_DRAIN = np.linspace(-0.2, 1.2, 141)


def square_surface(modulation, gate=SQUARE_GATE, drain=SQUARE_DRAIN):
    overdrive = np.clip(gate[:, None] - SQUARE_THRESHOLD, 0, None)
    return SQUARE_GAIN * overdrive ** 2 * (1 + modulation * drain[None, :])


def square_by_hand(modulation, ratio):
    """(amplitude, overdrive) of the square-law device with its drain in antiphase, from the closed form."""
    # With c = cos(theta), Vg = VT + Vov + V c and Vd = VT + Vov - k V c, since the coil holds the two means
    # together. With A = 1 + lambda (VT + Vov):
    #   Id = K (Vov + V c)^2 (A - lambda k V c)
    #   mean         K (A (Vov^2 + V^2 / 2) - lambda k V^2 Vov)       = Ib
    #   fundamental  K V (2 A Vov - lambda k (Vov^2 + 3 V^2 / 4))     = Gmcrit V
    # The fundamental gives V^2 = 4/3 ((2 A Vov - Gmcrit / K) / (lambda k) - Vov^2), which turns the mean into
    # a cubic in Vov, solved here by bisection. With lambda k = 0 it falls back to Vov = Gmcrit / (2 K A).
    product = modulation * ratio

    def square_amplitude(overdrive):
        scale = 1 + modulation * (SQUARE_THRESHOLD + overdrive)
        return 4 / 3 * ((2 * scale * overdrive - SQUARE_GMCRIT / SQUARE_GAIN) / product - overdrive ** 2)

    def mean_error(overdrive):
        scale = 1 + modulation * (SQUARE_THRESHOLD + overdrive)
        square = square_amplitude(overdrive)
        return scale * (overdrive ** 2 + square / 2) - product * square * overdrive - SQUARE_BIAS / SQUARE_GAIN

    overdrive = brentq(mean_error, 0.05, 0.2, xtol=1e-15)
    return math.sqrt(square_amplitude(overdrive)), overdrive


@pytest.mark.parametrize("modulation, ratio", [(0.5, 1.0), (0.5, 1.6), (-0.5, 1.0), (0.5, -1.0)])
def test_surface_of_square_law_device(modulation, ratio):
    print(f"model: square law with lambda = {modulation} /V and the drain at -{ratio} times the gate")
    amplitude, overdrive = square_by_hand(modulation, ratio)
    found, centre = pierce.large_signal_surface(SQUARE_GATE, SQUARE_DRAIN, square_surface(modulation), SQUARE_BIAS,
                                                SQUARE_GMCRIT, ratio)
    print(f"  by hand {amplitude * 1e3:.4f} mV, surface {found * 1e3:.4f} mV")
    assert found == pytest.approx(amplitude, rel=1e-6)
    assert centre - SQUARE_THRESHOLD == pytest.approx(overdrive, rel=1e-6)


def test_square_law_answers_differ():
    print("model: the hand answers move by more than 5 % with a swapped sign of k or lambda, or twice lambda")
    amplitude = square_by_hand(0.5, 1.0)[0]
    for other in (square_by_hand(0.5, -1.0)[0], square_by_hand(-0.5, 1.0)[0], square_by_hand(1.0, 1.0)[0]):
        assert abs(other / amplitude - 1) > 0.05


def test_quadrature_drain_leaves_a_linear_surface_alone():
    print("model: a drain 17 deg out of antiphase on a surface linear in the drain voltage")
    # Every term of sin(theta) times a power of cos(theta) averages to 0, so only Re(k) counts here.
    current = square_surface(0.5)
    for ratio in (1.0 - 0.3j, 1.0 + 0.3j):
        found, _ = pierce.large_signal_surface(SQUARE_GATE, SQUARE_DRAIN, current, SQUARE_BIAS, SQUARE_GMCRIT, ratio)
        assert found == pytest.approx(square_by_hand(0.5, 1.0)[0], rel=1e-6)


def test_still_drain_matches_the_transfer_curve():
    print("model: lambda = 0 and k = 0 on the surface against the transfer-curve solution")
    drain = np.linspace(0, 1, 11)
    voltage = np.linspace(-0.2, 0.6, 1601)
    exponential = 1e-9 * np.exp(voltage / (N * UT_EXAMPLE))
    for bias in (360e-6, 559.995e-6, 1e-3):
        held = pierce.large_signal(voltage, exponential, bias, 9.048e-3)
        found = pierce.large_signal_surface(voltage, drain, np.tile(exponential[:, None], (1, len(drain))), bias,
                                            9.048e-3, 0.0)
        assert found == pytest.approx(held, rel=1e-4)
    held = pierce.large_signal(SQUARE_GATE, square_surface(0)[:, 0], SQUARE_BIAS, SQUARE_GMCRIT)
    found = pierce.large_signal_surface(SQUARE_GATE, SQUARE_DRAIN, square_surface(0), SQUARE_BIAS, SQUARE_GMCRIT, 0.0)
    assert found == pytest.approx(held, rel=1e-6)


def test_surface_below_gmcrit_does_not_start():
    print("model: no amplitude where gm - k gds at the bias falls short of Gmcrit")
    # Vov = 0.1 V holds the bias, since 0.1^2 (1 + 0.5 x 0.4) = Ib / K. There gm = 2 K Vov (1 + lambda Vg) is 12 mS
    # and gds = lambda K Vov^2 is 0.25 mS, so a drain at k = 2 leaves 11.5 mS against Gmcrit = 11.8 mS.
    current = square_surface(0.5)
    amplitude, _ = pierce.large_signal_surface(SQUARE_GATE, SQUARE_DRAIN, current, SQUARE_BIAS, 11.8e-3, 0.0)
    assert amplitude > 0
    amplitude, centre = pierce.large_signal_surface(SQUARE_GATE, SQUARE_DRAIN, current, SQUARE_BIAS, 11.8e-3, 2.0)
    assert amplitude == 0.0
    assert centre == pytest.approx(SQUARE_THRESHOLD + 0.1, rel=1e-6)


def test_surface_garbled_fails():
    print("model: a short, ragged, unsorted or broken surface")
    current = square_surface(0.5)
    broken = current.copy()
    broken[500, 70] = np.nan
    ragged = [list(row) for row in current]
    ragged[3] = ragged[3][:-1]
    cases = [(SQUARE_GATE[:5], SQUARE_DRAIN, current[:5]), (SQUARE_GATE, SQUARE_DRAIN[:5], current[:, :5]),
             (SQUARE_GATE[::-1], SQUARE_DRAIN, current), (SQUARE_GATE, SQUARE_DRAIN[::-1], current),
             (SQUARE_GATE, SQUARE_DRAIN, broken), (SQUARE_GATE, SQUARE_DRAIN, ragged),
             (SQUARE_GATE, SQUARE_DRAIN, current.T), (SQUARE_GATE, SQUARE_DRAIN, current[:, :-1])]
    for gate, drain, table in cases:
        with pytest.raises(ValueError):
            pierce.large_signal_surface(gate, drain, table, SQUARE_BIAS, SQUARE_GMCRIT, 1.0)
    with pytest.raises(ValueError):
        pierce.large_signal_surface(SQUARE_GATE, SQUARE_DRAIN, current, 0.1, SQUARE_GMCRIT, 1.0)


def test_surface_running_off_the_table_fails():
    print("model: an amplitude beyond the swept drain voltage, then beyond the swept gate voltage")
    drain = np.linspace(0.35, 0.45, 11)
    with pytest.raises(ValueError):
        pierce.large_signal_surface(SQUARE_GATE, drain, square_surface(0.5, drain=drain), SQUARE_BIAS,
                                    SQUARE_GMCRIT, 1.0)
    gate = np.linspace(0.35, 0.45, 101)
    with pytest.raises(ValueError):
        pierce.large_signal_surface(gate, SQUARE_DRAIN, square_surface(0.5, gate=gate), SQUARE_BIAS,
                                    SQUARE_GMCRIT, 1.0)
