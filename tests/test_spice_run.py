# ngspice output tests

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import cpu_time
import spice_run

CASES = Path(__file__).resolve().parent / "cases"
BENCHES = Path(__file__).resolve().parent.parent / "benches"
NAMES = ["v(tank_g)", "i(vsupply)"]


def test_table_reads_its_columns():
    print("table: three rows")
    data = spice_run.read_table(CASES / "table_good.txt", NAMES)
    assert data["time"] == pytest.approx([4e-12, 8e-12, 12e-12])
    assert data["i(vsupply)"][-1] == pytest.approx(-1.2e-3)


@pytest.mark.parametrize("name", ["table_garbled.txt", "table_short_row.txt", "table_nan.txt", "table_time_back.txt", "no_such_table.txt"])
def test_bad_tables_fail(name):
    print(f"table: {name}")
    with pytest.raises(spice_run.SimulationError):
        spice_run.read_table(CASES / name, NAMES)


def test_table_with_other_columns_fails():
    print("table: columns not asked for")
    with pytest.raises(spice_run.SimulationError):
        spice_run.read_table(CASES / "table_good.txt", ["v(tank_d)", "i(vsupply)"])


def test_values_of_a_good_log():
    print("log: settled bias")
    text = (CASES / "log_good.txt").read_text()
    spice_run.check_log(text, "good")
    values = spice_run.read_values(text)
    assert spice_run.need(values, "op_tank_d", "good") == pytest.approx(0.51234)
    assert spice_run.need(values, "op_idd", "good") == pytest.approx(1.18e-3)
    with pytest.raises(spice_run.SimulationError):
        spice_run.need(values, "op_missing", "good")


@pytest.mark.parametrize("name", ["log_timestep.txt", "log_transient_op.txt", "log_missing_vector.txt"])
def test_failed_logs_fail(name):
    print(f"log: {name}")
    with pytest.raises(spice_run.SimulationError):
        spice_run.check_log((CASES / name).read_text(), name)


def test_empty_log_fails():
    print("log: empty")
    with pytest.raises(spice_run.SimulationError):
        spice_run.check_log("", "empty")


def test_run_time_takes_the_last_elapsed_total():
    print("cpu time: one and two elapsed totals, beside analysis totals that are smaller")
    assert cpu_time.analysis_seconds((CASES / "log_acct.txt").read_text()) == pytest.approx(0.512)
    assert cpu_time.analysis_seconds((CASES / "log_acct_two.txt").read_text()) == pytest.approx(4.5)


@pytest.mark.parametrize("name", ["log_acct_garbled.txt", "log_good.txt"])
def test_run_time_fails_without_a_total(name):
    print(f"cpu time: {name}")
    with pytest.raises(ValueError):
        cpu_time.analysis_seconds((CASES / name).read_text())


def test_post_script_fails_without_its_log(tmp_path):
    print("cpu time: post script with no run.log")
    done = subprocess.run([sys.executable, str(BENCHES / "cpu_time.py")], env=os.environ | {"SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "cpu_s" not in done.stdout


def test_wire_scaling_touches_only_wires(tmp_path):
    print("wire scale: two wires times 1.32, a device and a capacitor kept")
    source = tmp_path / "cells.spice"
    source.write_text(".subckt a p q\nRw0 p n1 0.5\nRw1 n1 q 2\nR5 p q 100\nCw0 p q 1f\n.ends\n")
    target, count = spice_run.scaled_wires(source, 1.32, tmp_path)
    lines = target.read_text().split("\n")
    assert count == 2
    assert lines[1] == "Rw0 p n1 0.66"
    assert lines[2] == "Rw1 n1 q 2.64"
    assert lines[3] == "R5 p q 100"


def test_wire_scaling_refuses_a_netlist_without_wires(tmp_path):
    print("wire scale: a netlist extracted without resistance, and a scale of zero")
    source = tmp_path / "cells.spice"
    source.write_text(".subckt a p q\nCw0 p q 1f\n.ends\n")
    with pytest.raises(spice_run.SimulationError):
        spice_run.scaled_wires(source, 1.32, tmp_path)
    source.write_text("Rw0 p q 1\n")
    with pytest.raises(spice_run.SimulationError):
        spice_run.scaled_wires(source, 0, tmp_path)


def test_report_prints_every_figure_and_the_cpu_time(capsys):
    print("spice_run: figures printed as name = value")
    spice_run.report({"f0_mhz": 2401.234567, "bank_code": 3})
    printed = spice_run.read_values(capsys.readouterr().out)
    assert printed["f0_mhz"] == pytest.approx(2401.23, rel=1e-6)
    assert printed["bank_code"] == 3
    assert printed["cpu_s"] >= 0
