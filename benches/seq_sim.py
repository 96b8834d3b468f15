#!/usr/bin/env python3
# Sequencer bench in Icarus

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "benches/seq_tb.sv", ROOT / "rtl/pavpierce_seq.sv"]
SUMMARY = re.compile(r"^seq_tb: checks = (\S+) failures = (\S+)\s*$", re.M)


class BenchError(RuntimeError):
    pass


def read_summary(text):
    """(checks, failures) from the bench's one summary line."""
    found = SUMMARY.findall(text)
    if not found:
        raise BenchError("the log holds no 'seq_tb: checks = N failures = N' line")
    if len(found) > 1:
        raise BenchError(f"the log holds {len(found)} summary lines")
    try:
        checks, failures = (int(value) for value in found[0])
    except ValueError:
        raise BenchError(f"the summary 'checks = {found[0][0]} failures = {found[0][1]}' is not two integers") from None
    if checks <= 0 or failures < 0:
        raise BenchError(f"the summary gives {checks} checks and {failures} failures")
    return checks, failures


def run(command, log, what):
    """Run one tool with its output in log, and raise if it exits non-zero."""
    print(f"seq_sim: {what}", flush=True)
    with open(log, "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, cwd=log.parent)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}; see {log}")
    return text


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/seq_sim").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # Compile and run the bench
    image = folder / "seq_tb.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image)] + [str(source) for source in SOURCES],
        folder / "compile.log", "compiling")
    text = run(["vvp", "-n", str(image)], folder / "sim.log", "simulating")

    # Read and print the figures
    checks, failures = read_summary(text)
    for line in text.splitlines():
        if "FAIL" in line or "coverage" in line:
            print(line)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"cpu_s = {cpu:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"seq_sim: failed: {error}", file=sys.stderr)
        sys.exit(1)
