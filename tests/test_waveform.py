# Waveform measurement tests

import numpy as np
import pytest

import waveform

STEP = 1e-12


def sine(frequency, amplitude, offset=0.5, stop=40e-9, phase=0.3):
    time = np.arange(1, int(stop / STEP)) * STEP
    return time, offset + amplitude * np.sin(2 * np.pi * frequency * time + phase)


def test_frequency_of_a_known_sine():
    print("frequency: 2.4 GHz sine")
    time, value = sine(2.4e9, 0.15)
    assert waveform.frequency(time, value, 5e-9, 35e-9) == pytest.approx(2.4e9, rel=2e-5)


def test_frequency_is_not_half_or_double():
    print("frequency: 1.2 GHz against 2.4 GHz")
    slow = waveform.frequency(*sine(1.2e9, 0.15), 5e-9, 35e-9)
    fast = waveform.frequency(*sine(2.4e9, 0.15), 5e-9, 35e-9)
    assert fast / slow == pytest.approx(2.0, rel=1e-4)


def test_crossings_keep_their_edge():
    print("crossings: a 25 % duty pulse train")
    time = np.arange(0, 10e-9, STEP)
    value = ((time % 1e-9) < 0.25e-9).astype(float)
    rising = waveform.crossings(time, value, 0.5, "rise")
    falling = waveform.crossings(time, value, 0.5, "fall")
    assert rising[0] == pytest.approx(1e-9, abs=2 * STEP)
    assert falling[0] == pytest.approx(0.25e-9, abs=2 * STEP)
    assert falling[1:] - rising[:len(falling) - 1] == pytest.approx(np.full(len(falling) - 1, 0.25e-9), abs=2 * STEP)


def test_amplitude_is_the_peak_not_the_peak_to_peak():
    print("amplitude: 150 mV peak sine")
    time, value = sine(2.4e9, 0.15)
    assert waveform.amplitude(time, value, 5e-9, 35e-9, 1 / 2.4e9) == pytest.approx(0.15, rel=1e-3)


def test_time_to_ninety_percent_of_a_known_envelope():
    print("start-up: envelope 1 - exp(-t / 10 ns) from 5 ns")
    time = np.arange(1, int(200e-9 / STEP)) * STEP
    envelope = np.where(time > 5e-9, 1 - np.exp(-(time - 5e-9) / 10e-9), 0.0) * 0.2
    value = 0.5 + envelope * np.sin(2 * np.pi * 2.4e9 * time)
    reached = waveform.time_to_fraction(time, value, 5e-9, 200e-9, 1 / 2.4e9, 0.2)
    assert reached - 5e-9 == pytest.approx(10e-9 * np.log(10), abs=0.5e-9)


def test_time_to_fraction_of_a_decaying_signal_is_its_start():
    print("start-up: a falling envelope is at its height at once")
    time = np.arange(1, int(100e-9 / STEP)) * STEP
    value = 0.5 + 0.2 * np.exp(-time / 20e-9) * np.sin(2 * np.pi * 2.4e9 * time)
    period = 1 / 2.4e9
    assert waveform.time_to_fraction(time, value, 1e-9, 100e-9, period, 0.1) == pytest.approx(1e-9 + period / 2)


def test_time_to_fraction_fails_when_never_reached():
    print("start-up: no oscillation")
    time, value = sine(2.4e9, 0.01)
    with pytest.raises(waveform.MeasureError):
        waveform.time_to_fraction(time, value, 1e-9, 35e-9, 1 / 2.4e9, 0.1)


def test_least_swing_picks_the_smallest_cycle_in_either_order():
    print("swing: one short cycle, early and late")
    period = 1e-9
    time = np.arange(1, int(20e-9 / STEP)) * STEP
    for short in (3, 15):
        height = np.where((time >= short * period) & (time < (short + 1) * period), 0.3, 1.0)
        value = 0.6 + 0.5 * height * np.sin(2 * np.pi * time / period)
        assert waveform.least_swing(time, value, 1e-9, 19e-9, period) == pytest.approx(0.3, rel=1e-3)


def test_nearest_code_in_either_order():
    print("nearest: ascending and descending frequencies")
    rising = {0: 2.30e9, 1: 2.37e9, 2: 2.41e9, 3: 2.46e9}
    falling = {0: 2.46e9, 1: 2.41e9, 2: 2.37e9, 3: 2.30e9}
    assert waveform.nearest(rising, 2.4e9) == (2, 2.41e9)
    assert waveform.nearest(falling, 2.4e9) == (1, 2.41e9)


def test_error_figures_are_magnitudes_and_offsets_keep_the_sign():
    print("errors: 2.38 GHz and 2.42 GHz against 2.40 GHz")
    assert waveform.error_pct(2.38e9, 2.4e9) == pytest.approx(0.8333, rel=1e-3)
    assert waveform.error_pct(2.42e9, 2.4e9) == pytest.approx(0.8333, rel=1e-3)
    assert waveform.offset_pct(2.38e9, 2.4e9) == pytest.approx(-0.8333, rel=1e-3)
    assert waveform.offset_pct(2.42e9, 2.4e9) == pytest.approx(0.8333, rel=1e-3)


def test_pushing_keeps_its_sign():
    print("pushing: falling and rising slopes")
    assert waveform.pushing(2.401e9, 2.399e9, 1.08, 1.32) == pytest.approx(-2e6 / 0.24)
    assert waveform.pushing(2.399e9, 2.401e9, 1.08, 1.32) == pytest.approx(2e6 / 0.24)
    with pytest.raises(waveform.MeasureError):
        waveform.pushing(2.4e9, 2.4e9, 1.32, 1.08)


def test_mean_of_a_known_current():
    print("mean: 1 mA with a 2.4 GHz ripple")
    time, value = sine(2.4e9, 0.5e-3, offset=1e-3)
    assert waveform.mean(time, value, 1 / 2.4e9, 61 / 2.4e9) == pytest.approx(1e-3, rel=1e-4)


def test_windows_outside_the_run_fail():
    print("windows: outside, empty, too few points")
    time, value = sine(2.4e9, 0.15, stop=10e-9)
    for start, stop in ((5e-9, 20e-9), (5e-9, 5e-9), (5e-9, 5e-9 + STEP)):
        with pytest.raises(waveform.MeasureError):
            waveform.mean(time, value, start, stop)


def test_frequency_of_a_flat_line_fails():
    print("frequency: no oscillation")
    time = np.arange(1, 10000) * STEP
    with pytest.raises(waveform.MeasureError):
        waveform.frequency(time, np.full_like(time, 0.5), 1e-9, 9e-9)


def test_range_margins_of_a_known_sweep():
    print("range margins: code 0 at 2.41 GHz, code 7 at 2.38 GHz")
    sweep = {code: 2.41e9 - code * (0.03e9 / 7) for code in range(8)}
    top, bottom = waveform.range_margins(sweep, 2.4e9)
    assert top == pytest.approx(0.4167, rel=1e-3)
    assert bottom == pytest.approx(0.8333, rel=1e-3)


def test_range_margins_keep_their_signs_off_the_range():
    print("range margins: a range that lies wholly above the target")
    top, bottom = waveform.range_margins({0: 2.45e9, 7: 2.42e9}, 2.4e9)
    assert top == pytest.approx(2.0833, rel=1e-3)
    assert bottom == pytest.approx(-0.8333, rel=1e-3)


def test_range_margins_read_codes_not_order():
    print("range margins: codes given from the top down")
    forward = waveform.range_margins({0: 2.41e9, 1: 2.40e9, 7: 2.38e9}, 2.4e9)
    backward = waveform.range_margins({7: 2.38e9, 1: 2.40e9, 0: 2.41e9}, 2.4e9)
    assert forward == pytest.approx(backward)


def test_range_margins_refuse_a_bad_sweep():
    print("range margins: one code, and a sweep that rises with the code")
    with pytest.raises(waveform.MeasureError):
        waveform.range_margins({0: 2.41e9}, 2.4e9)
    with pytest.raises(waveform.MeasureError):
        waveform.range_margins({0: 2.38e9, 7: 2.41e9}, 2.4e9)


def test_settling_time_of_a_known_exponential():
    print("settling: 1 - exp(-t / 100 ns) from 50 ns into 1 % of its final value")
    time = np.arange(0, 2e-6, 1e-10)
    value = np.where(time > 50e-9, 1 - np.exp(-(time - 50e-9) / 100e-9), 0.0)
    settled = waveform.settling_time(time, value, 1.0, 0.01, 1.9e-6)
    assert settled - 50e-9 == pytest.approx(100e-9 * np.log(100), rel=1e-3)


def test_settling_time_takes_the_last_entry():
    print("settling: a ringing approach enters the band twice")
    time = np.arange(0, 1e-6, 1e-10)
    value = np.where(time < 200e-9, 0.0, np.where(time < 300e-9, 1.0, np.where(time < 400e-9, 0.5, 1.0)))
    assert waveform.settling_time(time, value, 1.0, 0.05, 0.9e-6) == pytest.approx(400e-9, abs=1e-10)
    assert waveform.settling_time(time, 2 - value, 1.0, 0.05, 0.9e-6) == pytest.approx(400e-9, abs=1e-10)


def test_settling_time_of_a_settled_signal_is_its_start():
    print("settling: inside the band throughout")
    time = np.arange(0, 1e-6, 1e-9)
    assert waveform.settling_time(time, np.full(time.size, 0.3), 0.3, 1e-3, 0.5e-6) == 0.0


@pytest.mark.parametrize("band, stop", [(0.01, 2e-6), (0.0, 0.5e-6), (0.01, -1e-9)])
def test_settling_time_fails_outside_the_run_or_band(band, stop):
    print(f"settling: band {band}, stop {stop}")
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(waveform.MeasureError):
        waveform.settling_time(time, np.ones(time.size), 1.0, band, stop)


def test_settling_time_fails_when_still_moving():
    print("settling: a ramp that never settles")
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(waveform.MeasureError):
        waveform.settling_time(time, time * 1e6, 1.0, 0.01, 0.5e-6)
