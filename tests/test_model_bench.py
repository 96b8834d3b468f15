# Model bench tests on synthetic tables and runs

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import model
import spice_run
import waveform

BENCHES = Path(__file__).resolve().parent.parent / "benches"
CASES = Path(__file__).resolve().parent / "cases"
PICO = 1e-12


def flat_table(c1, c2, c3, g1=0.0, g2=0.0, g3=0.0, gm=16e-3):
    frequency = np.linspace(*model.AC_BAND, model.AC_POINTS)
    values = {"tank_c1": c1, "tank_c2": c2, "tank_c3": c3, "tank_g1": g1, "tank_g2": g2, "tank_g3": g3, "tank_gm": gm}
    return {"frequency": frequency, **{name: np.full_like(frequency, value) for name, value in values.items()}}


def test_network_of_a_flat_table():
    print("model bench: 1 pF at every node with the bench's coil")
    solved = model.solve_codes({0: flat_table(PICO, PICO, PICO)})
    frequency, gm = solved[0]
    assert frequency == pytest.approx(2.4254e9, rel=1e-3)
    assert gm == pytest.approx(9.653e-3, rel=1e-3)


def test_code_nearest_the_target_in_both_orders():
    print("model bench: the code whose network lies nearest 2.40 GHz, codes given in both orders")
    near, far = flat_table(1.02 * PICO, 1.02 * PICO, 1.02 * PICO), flat_table(0.95 * PICO, 0.95 * PICO, 0.95 * PICO)
    for tables in ({0: far, 1: near}, {0: near, 1: far}):
        solved = model.solve_codes(tables)
        code, _ = waveform.nearest({number: frequency for number, (frequency, _) in solved.items()}, model.TARGET_HZ)
        assert tables[code] is near


def test_table_outside_its_band_fails():
    print("model bench: a frequency beyond the tank's table")
    with pytest.raises(ValueError):
        model.passive(flat_table(PICO, PICO, PICO))(3.0e9)


def test_gds_comes_out_of_the_drain_side():
    print("model bench: 1 mS of gds taken out of G2 = 3 mS, and G1 left alone")
    table = flat_table(PICO, PICO, PICO, g1=2e-3, g2=3e-3)
    full, bare = model.passive(table)(2.4e9), model.passive(table, 1e-3)(2.4e9)
    assert (full - bare).real == pytest.approx(np.array([[0, 0], [0, 1e-3]]), abs=1e-12)
    assert (full - bare).imag == pytest.approx(np.zeros((2, 2)), abs=1e-12)


def surface_case(name):
    return spice_run.read_table(CASES / name, model.SURFACE_NAMES, "v-sweep", rising=False)


def test_surface_of_a_nested_sweep():
    print("model bench: 4 gate by 3 drain voltages, the gate inner")
    gate, drain, current = model.surface_grid(surface_case("surface_good.txt"))
    assert gate == pytest.approx([0.3, 0.35, 0.4, 0.45])
    assert drain == pytest.approx([0.2, 0.3, 0.4])
    assert current.shape == (4, 3)
    assert current[1, 2] == pytest.approx(1e-3 * 0.35 + 1e-4 * 0.4)
    assert current[3, 0] == pytest.approx(1e-3 * 0.45 + 1e-4 * 0.2)
    assert model.column(drain, 0.3) == 1
    with pytest.raises(ValueError):
        model.column(drain, 0.35)


@pytest.mark.parametrize("name", ["surface_cut_short.txt", "surface_bent.txt"])
def test_garbled_surface_fails(name):
    print(f"model bench: {name}")
    with pytest.raises(ValueError):
        model.surface_grid(surface_case(name))


def test_one_drain_voltage_is_no_surface():
    print("model bench: a sweep of the gate alone")
    gate = np.linspace(0.3, 0.6, 7)
    data = {"gate_volts": gate, "drain_volts": np.full_like(gate, 0.5), "drain_current": 1e-3 * gate}
    with pytest.raises(ValueError):
        model.surface_grid(data)


def test_nested_table_needs_its_flag():
    print("model bench: a repeating sweep scale read as a rising one")
    with pytest.raises(spice_run.SimulationError):
        spice_run.read_table(CASES / "surface_good.txt", model.SURFACE_NAMES, "v-sweep")


def test_phasor_of_a_known_pair():
    print("model bench: a drain 1.04 times the gate and 15 deg short of antiphase, mean 0.42 V")
    frequency = 2.4e9
    time = np.arange(0, 40.5e-9, 1e-12)
    angle = 2 * math.pi * frequency * time
    gate = 0.42 + 0.18 * np.cos(angle + 0.3)
    drain = 0.42 - 1.04 * 0.18 * np.cos(angle + 0.3 - math.radians(15))
    gate_mean, gate_phasor = model.phasor(time, gate, 30e-9, 40e-9, frequency)
    ratio = -model.phasor(time, drain, 30e-9, 40e-9, frequency)[1] / gate_phasor
    assert gate_mean == pytest.approx(0.42, rel=1e-4)
    assert abs(gate_phasor) == pytest.approx(0.18, rel=1e-4)
    assert abs(ratio) == pytest.approx(1.04, rel=1e-4)
    assert math.degrees(np.angle(ratio)) == pytest.approx(-15, abs=0.01)
    with pytest.raises(waveform.MeasureError):
        model.phasor(time, gate, 30e-9, 50e-9, frequency)


def test_agreement_is_a_magnitude():
    print("model bench: a model 10 % below and 10 % above the transistors")
    assert model.agreement(0.162, 0.180) == pytest.approx((10.0, -10.0))
    assert model.agreement(0.198, 0.180) == pytest.approx((10.0, 10.0))
    with pytest.raises(ValueError):
        model.agreement(0.162, 0.0)


def test_slope_floor_of_an_exponential_device():
    print("model bench: n0 of an exponential device with n = 1.3, then n = 1.5")
    voltage = np.linspace(-0.1, 0.9, 201)
    for slope in (1.3, 1.5):
        current = 1e-9 * np.exp(voltage / (slope * 0.02585))
        bias = float(current[150])
        assert model.slope_floor(voltage, current, 0.02585, bias) == pytest.approx(slope, rel=1e-3)


def test_slope_floor_without_weak_inversion_fails():
    print("model bench: a curve that never reaches weak inversion")
    voltage = np.linspace(0.4, 0.6, 41)
    current = 1e-3 * (1 + voltage)
    with pytest.raises(ValueError):
        model.slope_floor(voltage, current, 0.02585, 1.2e-3)


def gate_run(envelope_tau, amplitude=0.18, frequency=2.4e9, stop=40e-9, step=4e-12):
    time = np.arange(0, stop + step, step)
    envelope = amplitude * (1 - np.exp(-time / envelope_tau))
    return {"time": time, "v(tank_g)": 0.45 + envelope * np.sin(2 * math.pi * frequency * time)}


def test_settled_amplitude_of_a_known_run():
    print("model bench: a gate settled at 180 mV")
    amplitude, drift = model.settled_amplitude(gate_run(2e-9), 30e-9, 40e-9, 1 / 2.4e9)
    assert amplitude == pytest.approx(0.18, rel=2e-3)
    assert abs(drift) < 0.1


def test_growing_run_fails():
    print("model bench: a gate still growing at 30 ns")
    with pytest.raises(waveform.MeasureError):
        model.settled_amplitude(gate_run(15e-9), 30e-9, 40e-9, 1 / 2.4e9)


def test_silent_run_fails():
    print("model bench: a gate that does not swing")
    with pytest.raises(waveform.MeasureError):
        model.settled_amplitude(gate_run(2e-9, amplitude=1e-4), 30e-9, 40e-9, 1 / 2.4e9)


def test_pins_of_the_nominal_code():
    print("model bench: code 8 raises dac3 alone")
    lines = model.pins(8, 1.2).split("\n")
    assert "vdac3 dac3_drive 0 dc 1.2" in lines
    assert all(f"vdac{bit} dac{bit}_drive 0 dc 0" in lines for bit in (2, 1, 0))


def test_bench_fails_outside_signoff(tmp_path):
    print("model bench: run with no signoff environment")
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(BENCHES / "model.py")], env=environment, cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "failed" in done.stderr


def test_sweep_codes(monkeypatch):
    print("model bench: the amplitude sweep's DAC codes")
    monkeypatch.delenv("MODEL_SWEEP_CODES", raising=False)
    assert model.sweep_codes() == []
    monkeypatch.setenv("MODEL_SWEEP_CODES", "15 7")
    assert model.sweep_codes() == [15, 7]
    for garbled in ("7,10", "seven", "3", "16"):
        monkeypatch.setenv("MODEL_SWEEP_CODES", garbled)
        with pytest.raises(ValueError):
            model.sweep_codes()
