# Bias bench figure tests

import numpy as np
import pytest

import bias
import spice_run
import waveform

STEP = 2e-9
STOP = 1.6e-6


def write_table(path, columns):
    """A wrdata table as ngspice writes it with wr_singlescale and wr_vecnames."""
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += ["".join(f"{value:16.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def transient(path, error):
    time = np.arange(round(STOP / STEP) + 1) * STEP
    write_table(path, {"time": time, "loop_error": error(time), "pin_offset": np.full_like(time, 0.3e-3)})


def settling(time):
    """4 mV of final error, and 0.5 V more that decays with 100 ns from bias_en at 50 ns."""
    return 4e-3 + 0.5 * np.exp(-np.clip(time - 50e-9, 0, None) / 100e-9)


def test_loop_startup_and_offsets_of_a_known_run(tmp_path):
    print("bias: loop error 4 mV + 0.5 V exp(-t / 100 ns) from 50 ns, pin 0.3 mV high")
    transient(tmp_path / "bias_tran.txt", settling)
    found = bias.transient_figures(tmp_path / "bias_tran.txt")
    # the error enters 5 mV of its final value after 100 ns ln(100)
    assert found["t_loop_ns"] == pytest.approx(100 * np.log(100) - 0.05, abs=1.0)
    assert found["loop_error_mv"] == pytest.approx(4.0, abs=0.01)
    assert found["iref_offset_mv"] == pytest.approx(0.3, rel=1e-6)


def test_a_ringing_loop_fails(tmp_path):
    print("bias: loop error ringing by 6 mV, never within 5 mV")
    transient(tmp_path / "bias_tran.txt", lambda time: 4e-3 + 6e-3 * np.cos(2 * np.pi * time / 200e-9))
    with pytest.raises(waveform.MeasureError):
        bias.transient_figures(tmp_path / "bias_tran.txt")


def test_a_garbled_or_missing_table_fails(tmp_path):
    print("bias: a digit garbled in the table, and no table")
    path = tmp_path / "bias_tran.txt"
    transient(path, settling)
    lines = path.read_text().split("\n")
    lines[300] = lines[300][:-8] + "0x" + lines[300][-6:]
    path.write_text("\n".join(lines))
    with pytest.raises(spice_run.SimulationError):
        bias.transient_figures(path)
    with pytest.raises(spice_run.SimulationError):
        bias.transient_figures(tmp_path / "no_such_table.txt")


def loop_table(path, second_pole):
    """Z of a two-port whose reciprocal part is y11 = 1 mS, y12 = -1 mS, y22 = 2 mS and whose forward part is
    10 mS over a pole at 100 kHz and, if given, a second pole; its return ratio is 10 at DC."""
    frequency = np.logspace(3, 10, 141)
    s = 2j * np.pi * frequency
    forward = 10e-3 / (1 + s / (2 * np.pi * 100e3))
    if second_pole:
        forward = forward / (1 + s / (2 * np.pi * second_pole))
    y11, y12, y22 = 1e-3, -1e-3, 2e-3
    y21 = y12 + forward
    determinant = y11 * y22 - y12 * y21
    z = {"z11": y22 / determinant, "z12": -y12 / determinant, "z21": -y21 / determinant, "z22": y11 / determinant}
    columns = {"frequency": frequency}
    for name, value in z.items():
        columns[f"{name}_re"] = np.real(value) * np.ones_like(frequency)
        columns[f"{name}_im"] = np.imag(value) * np.ones_like(frequency)
    write_table(path, columns)


def single_pole_margin():
    return 180 - np.degrees(np.arctan(np.sqrt(99)))


@pytest.mark.parametrize("lower", ["idle", "run"])
def test_loop_margin_is_the_lower_state(tmp_path, lower):
    print(f"bias: gain 10, pole at 100 kHz, and a second pole at 2 MHz in the {lower} state")
    higher = "run" if lower == "idle" else "idle"
    loop_table(tmp_path / f"bias_loop_{lower}.txt", 2e6)
    loop_table(tmp_path / f"bias_loop_{higher}.txt", None)
    found = bias.loop_figures(tmp_path)
    assert found[f"loop_ugf_{higher}_mhz"] == pytest.approx(0.1 * np.sqrt(99), rel=0.01)
    assert found[f"loop_pm_{higher}_deg"] == pytest.approx(single_pole_margin(), abs=0.2)
    assert found[f"loop_pm_{lower}_deg"] < single_pole_margin() - 15
    assert found["loop_pm_deg"] == found[f"loop_pm_{lower}_deg"]


def test_a_missing_state_fails(tmp_path):
    print("bias: the osc_en-low loop was not written")
    loop_table(tmp_path / "bias_loop_run.txt", None)
    with pytest.raises(spice_run.SimulationError):
        bias.loop_figures(tmp_path)
