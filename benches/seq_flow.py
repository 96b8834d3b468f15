#!/usr/bin/env python3
# Sequencer through the OpenROAD flow

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "pavpierce_seq"
PLATFORM = "ihp-sg13g2"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
FLOW_CORES = 2

ROUTER = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.M)
DRC_ENTRY = re.compile(r"^violation type:", re.M)
ANTENNA = re.compile(r"\[INFO ANT-000[12]\] Found (\S+) (net|pin) violations\.\s*$", re.M)
WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
UNANNOTATED = re.compile(r"^Found (\S+) (?:partially )?unannotated drivers\.\s*$", re.M)


class FlowError(RuntimeError):
    pass


def count(text, what):
    """An integer count printed by a tool."""
    try:
        value = int(text)
    except ValueError:
        raise FlowError(f"{what} '{text}' is not an integer") from None
    if value < 0:
        raise FlowError(f"{what} is negative ({value})")
    return value


def router_violations(text):
    """The detailed router's count after its last iteration."""
    found = ROUTER.findall(text)
    if not found:
        raise FlowError("the route log holds no 'Number of violations' line")
    return count(found[-1], "the router's violation count")


def drc_violations(text):
    """Entries in a report written by the router's checker, which is empty when the routing is clean."""
    if not text.strip():
        return 0
    entries = len(DRC_ENTRY.findall(text))
    if entries == 0:
        raise FlowError("the DRC report is not empty but holds no 'violation type' entry")
    return entries


def antenna_violations(text):
    """Net plus pin violations of the last check_antennas in a log."""
    found = {}
    for number, kind in ANTENNA.findall(text):
        found[kind] = count(number, f"the antenna {kind} count")
    if set(found) != {"net", "pin"}:
        raise FlowError("the check log lacks check_antennas' net or pin count")
    return found["net"] + found["pin"]


def read_timing(text, corner):
    """Worst setup and hold slack in ns from one corner's STA log, after checking its constraints and parasitics."""
    if "seq_flow: constraints incomplete" in text:
        raise FlowError(f"{corner}: check_setup found unconstrained or unclocked paths")
    if "seq_flow: constraints complete" not in text:
        raise FlowError(f"{corner}: the STA log holds no constraint check")
    unannotated = UNANNOTATED.findall(text)
    if len(unannotated) != 2:
        raise FlowError(f"{corner}: the STA log holds no parasitic annotation report")
    if any(count(value, "the unannotated driver count") for value in unannotated):
        raise FlowError(f"{corner}: some drivers have no extracted parasitics")
    slacks = {}
    for kind, value in WORST.findall(text):
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"{corner}: worst {kind} slack '{value}' is not a number") from None
        if not math.isfinite(slack):
            raise FlowError(f"{corner}: worst {kind} slack is {value}, so no path was timed")
        slacks[kind] = slack
    if set(slacks) != {"max", "min"}:
        raise FlowError(f"{corner}: the STA log lacks a worst setup or hold slack")
    return slacks["max"], slacks["min"]


def worst_slacks(slacks):
    """Least setup and least hold slack over {corner: (setup, hold)}, each from whichever corner sets it."""
    if not slacks:
        raise FlowError("no corner was timed")
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


def run(command, log, what, environment=None):
    """Run one tool with its output in log, and raise if it exits non-zero."""
    print(f"seq_flow: {what}", flush=True)
    with open(log, "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    if done.returncode != 0:
        raise FlowError(f"{what}: {command[0]} exited with {done.returncode}; see {log}")
    return log.read_text(errors="replace")


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def main():
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    if not flow_home.is_absolute() or not (flow_home / "Makefile").is_file() or not (flow_home / "platforms" / PLATFORM).is_dir():
        raise FlowError(f"FLOW_HOME ({flow_home}) is not the absolute path of the OpenROAD flow with the {PLATFORM} platform")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/seq_flow").resolve()
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    folder.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # Run the flow to the routed, filled database
    # yosys-abc hangs under a long TMPDIR, so give the flow a short one of its own.
    scratch = tempfile.mkdtemp(prefix="sf", dir="/tmp")
    try:
        run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
             f"NUM_CORES={FLOW_CORES}", "finish"],
            folder / "flow.log", "running the flow", os.environ | {"TMPDIR": scratch})
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (odb, spef, results / "6_final.gds"):
        read(path)

    # Read the router's own count, and check its report agrees
    router = router_violations(read(logs / "5_2_route.log"))
    reported = drc_violations(read(reports / "5_route_drc.rpt"))
    if reported != router:
        raise FlowError(f"the router counted {router} violations but its report lists {reported}")

    # Check the routed database afresh
    check_report = folder / "check_drc.rpt"
    check_report.unlink(missing_ok=True)
    text = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "check.tcl")],
               folder / "check.log", "checking the routing afresh",
               os.environ | {"SEQ_ODB": str(odb), "SEQ_DRC_REPORT": str(check_report),
                             "SEQ_ANTENNA_REPORT": str(folder / "antenna.rpt")})
    fresh = drc_violations(read(check_report))
    antenna = antenna_violations(text)

    # Time the routed design at each corner alone
    platform = flow_home / "platforms" / PLATFORM / "lib"
    slacks = {}
    for corner, liberty in CORNERS.items():
        text = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "sta.tcl")],
                   folder / f"sta_{corner}.log", f"timing at the {corner} corner",
                   os.environ | {"SEQ_LIBERTY": str(platform / liberty), "SEQ_ODB": str(odb),
                                 "SEQ_SDC": str(FLOW / "pavpierce_seq.sdc"), "SEQ_SPEF": str(spef)})
        slacks[corner] = read_timing(text, corner)

    # Print the figures
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    for corner, (setup, hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    setup, hold = worst_slacks(slacks)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"router_violations = {router}")
    print(f"drc_violations = {fresh}")
    print(f"antenna_violations = {antenna}")
    print(f"route_violations = {router + fresh + antenna}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"seq_flow: failed: {error}", file=sys.stderr)
        sys.exit(1)
