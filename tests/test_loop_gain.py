# Loop gain and phase margin tests

import numpy as np
import pytest

import loop_gain

FREQUENCY = np.logspace(3, 10, 141)


def two_pole(gain, first, second):
    return gain / ((1 + 1j * FREQUENCY / first) * (1 + 1j * FREQUENCY / second))


def test_margin_of_a_single_pole_loop():
    print("phase margin: gain 100, pole at 10 kHz")
    crossing, margin = loop_gain.phase_margin(FREQUENCY, two_pole(100, 1e4, 1e12))
    assert crossing == pytest.approx(1e4 * np.sqrt(100 ** 2 - 1), rel=2e-3)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(100 ** 2 - 1))), abs=0.1)


def test_margin_of_a_two_pole_loop():
    print("phase margin: gain 1000, poles at 1 kHz and 1 MHz")
    loop = two_pole(1000, 1e3, 1e6)
    crossing, margin = loop_gain.phase_margin(FREQUENCY, loop)
    # the exact crossing solves |loop| = 1
    exact = FREQUENCY[np.argmin(np.abs(np.abs(loop) - 1))]
    assert crossing == pytest.approx(exact, rel=0.06)
    expected = 180 - np.degrees(np.arctan(crossing / 1e3) + np.arctan(crossing / 1e6))
    assert margin == pytest.approx(expected, abs=0.5)
    assert 45 < margin < 60


def test_a_second_pole_lowers_the_margin():
    print("phase margin: the second pole moved down tenfold")
    _, wide = loop_gain.phase_margin(FREQUENCY, two_pole(1000, 1e3, 1e7))
    _, narrow = loop_gain.phase_margin(FREQUENCY, two_pole(1000, 1e3, 1e6))
    assert wide > narrow + 20


@pytest.mark.parametrize("loop, reason", [
    (two_pole(0.5, 1e4, 1e8), "a gain under 1"),
    (-two_pole(100, 1e4, 1e8), "positive feedback"),
    (np.full(FREQUENCY.size, 2.0), "no crossing in the sweep"),
])
def test_loops_without_a_margin_fail(loop, reason):
    print(f"phase margin: {reason}")
    with pytest.raises(loop_gain.LoopError):
        loop_gain.phase_margin(FREQUENCY, loop)


def test_garbled_sweeps_fail():
    print("phase margin: a not-a-number, a short array and a falling frequency")
    loop = two_pole(100, 1e4, 1e8)
    broken = loop.copy()
    broken[5] = np.nan
    with pytest.raises(loop_gain.LoopError):
        loop_gain.phase_margin(FREQUENCY, broken)
    with pytest.raises(loop_gain.LoopError):
        loop_gain.phase_margin(FREQUENCY[:-1], loop)
    with pytest.raises(loop_gain.LoopError):
        loop_gain.phase_margin(FREQUENCY[::-1], loop)


def inverting_stage(transconductance, input_g, output_g, feedback_g):
    """Z at the input and output of a transconductor with a feedback conductance, whose loop gain is known."""
    admittance = np.array([[input_g + feedback_g, -feedback_g],
                           [transconductance - feedback_g, output_g + feedback_g]], complex)
    return np.linalg.inv(admittance)


def test_return_ratio_of_an_inverting_stage():
    print("return ratio: 10 mS into 1 mS with a 1 mS feedback conductance")
    z = inverting_stage(10e-3, 0, 1e-3, 1e-3)
    ratio = loop_gain.return_ratio(z[0, 0], z[0, 1], z[1, 0], z[1, 1])
    # gm Gf / (G1 G2 + Gf (G1 + G2))
    assert ratio == pytest.approx(10.0, rel=1e-9)


def test_return_ratio_depends_on_the_port_order():
    print("return ratio: ports swapped")
    z = inverting_stage(10e-3, 0.5e-3, 1e-3, 1e-3)
    forward = loop_gain.return_ratio(z[0, 0], z[0, 1], z[1, 0], z[1, 1])
    backward = loop_gain.return_ratio(z[1, 1], z[1, 0], z[0, 1], z[0, 0])
    assert forward == pytest.approx(10e-3 * 1e-3 / (0.5e-3 * 1e-3 + 1e-3 * 1.5e-3), rel=1e-9)
    assert backward.real < 0


def test_return_ratio_needs_equal_lengths():
    print("return ratio: unequal lengths")
    with pytest.raises(loop_gain.LoopError):
        loop_gain.return_ratio(np.ones(3), np.ones(3), np.ones(2), np.ones(3))
