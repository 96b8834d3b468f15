# Sequencer flow report tests

import os
import subprocess
import sys
from pathlib import Path

import pytest

import seq_flow

CASES = Path(__file__).resolve().parent / "cases"
BENCHES = Path(__file__).resolve().parent.parent / "benches"


def text(name):
    return (CASES / name).read_text()


def test_router_count_is_the_last_iteration():
    print("router: 31 violations, then 0")
    assert seq_flow.router_violations(text("seq_flow_route.log")) == 0
    assert seq_flow.router_violations(text("seq_flow_route.log").replace("violations = 0.", "violations = 2.")) == 2


@pytest.mark.parametrize("name", ["seq_flow_route_garbled.log", "seq_flow_route_unfinished.log"])
def test_bad_route_logs_fail(name):
    print(f"router: {name}")
    with pytest.raises(seq_flow.FlowError):
        seq_flow.router_violations(text(name))


def test_drc_report_entries():
    print("drc report: four entries, and an empty report")
    assert seq_flow.drc_violations(text("seq_flow_drc_four.rpt")) == 4
    assert seq_flow.drc_violations("") == 0


def test_garbled_drc_report_fails():
    print("drc report: text without entries")
    with pytest.raises(seq_flow.FlowError):
        seq_flow.drc_violations(text("seq_flow_drc_garbled.rpt"))


def test_antenna_count():
    print("antennas: clean, then 2 nets and 3 pins")
    assert seq_flow.antenna_violations(text("seq_flow_check.log")) == 0
    failing = text("seq_flow_check.log").replace("Found 0 net", "Found 2 net").replace("Found 0 pin", "Found 3 pin")
    assert seq_flow.antenna_violations(failing) == 5


def test_antenna_count_needs_both_lines():
    print("antennas: no pin count")
    with pytest.raises(seq_flow.FlowError):
        seq_flow.antenna_violations(text("seq_flow_check_no_pins.log"))


def test_timing_of_each_corner():
    print("sta: slow and fast logs")
    assert seq_flow.read_timing(text("seq_flow_sta_slow.log"), "slow") == pytest.approx((17.0287, 0.3995))
    assert seq_flow.read_timing(text("seq_flow_sta_fast.log"), "fast") == pytest.approx((17.9793, 0.1076))


def test_negative_slack_keeps_its_sign():
    print("sta: a negative hold slack")
    failing = text("seq_flow_sta_fast.log").replace("worst slack min 0.1076", "worst slack min -0.0312")
    assert seq_flow.read_timing(failing, "fast") == pytest.approx((17.9793, -0.0312))


@pytest.mark.parametrize("name", ["seq_flow_sta_incomplete.log", "seq_flow_sta_inf.log", "seq_flow_sta_no_hold.log",
                                  "seq_flow_sta_unannotated.log", "seq_flow_sta_garbled.log"])
def test_bad_timing_logs_fail(name):
    print(f"sta: {name}")
    with pytest.raises(seq_flow.FlowError):
        seq_flow.read_timing(text(name), "fast")


@pytest.mark.parametrize("order", [["slow", "fast"], ["fast", "slow"]])
def test_worst_slack_over_corners(order):
    print(f"worst: corners in the order {order}")
    slacks = {"slow": (17.0287, 0.3995), "fast": (17.9793, 0.1076)}
    assert seq_flow.worst_slacks({corner: slacks[corner] for corner in order}) == pytest.approx((17.0287, 0.1076))


def test_worst_slack_needs_a_corner():
    print("worst: no corner")
    with pytest.raises(seq_flow.FlowError):
        seq_flow.worst_slacks({})


@pytest.mark.parametrize("home", ["", "flow"])
def test_flow_home_must_be_the_flow(tmp_path, home):
    print(f"flow home: '{home}'")
    done = subprocess.run([sys.executable, str(BENCHES / "seq_flow.py")], capture_output=True, text=True,
                          env=os.environ | {"FLOW_HOME": home, "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0
    assert "FLOW_HOME" in done.stderr
