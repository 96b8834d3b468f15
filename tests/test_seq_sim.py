# Sequencer bench log tests

import sys
from pathlib import Path

import pytest

import seq_sim

CASES = Path(__file__).resolve().parent / "cases"


def test_summary_of_a_passing_log():
    print("summary: passing log")
    assert seq_sim.read_summary((CASES / "seq_sim_good.txt").read_text()) == (74290, 0)


def test_summary_counts_failures():
    print("summary: three failures")
    assert seq_sim.read_summary((CASES / "seq_sim_failing.txt").read_text()) == (74290, 3)


@pytest.mark.parametrize("name", ["seq_sim_garbled.txt", "seq_sim_no_summary.txt", "seq_sim_two_summaries.txt"])
def test_bad_logs_fail(name):
    print(f"summary: {name}")
    with pytest.raises(seq_sim.BenchError):
        seq_sim.read_summary((CASES / name).read_text())


def test_empty_log_fails():
    print("summary: empty log")
    with pytest.raises(seq_sim.BenchError):
        seq_sim.read_summary("")


def test_zero_checks_fail():
    print("summary: no checks made")
    with pytest.raises(seq_sim.BenchError):
        seq_sim.read_summary("seq_tb: checks = 0 failures = 0\n")


def test_failed_tool_fails(tmp_path):
    print("run: a tool that exits with 3")
    with pytest.raises(seq_sim.BenchError):
        seq_sim.run([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path / "tool.log", "failing tool")
