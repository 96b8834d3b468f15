#!/usr/bin/env python3
# Corner crossings outside CI

import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
BENCHES = ["core_op", "bank", "dac", "bias", "buffer", "osc"]
CROSSINGS = [
    ("ff_hot_low", "ff_hot_low", None, "fast transistors, hot, at the low supply (ff, 85 C, 1.08 V, passives bcs)"),
    ("ss_cold_fast_passives", "ss_cold_fast_passives", None, "slow transistors and cold with fast passives (ss, -40 C, 1.08 V, res and cap bcs)"),
    ("ff_hot_slow_passives", "ff_hot_slow_passives", None, "fast transistors and hot with slow passives (ff, 85 C, 1.32 V, res and cap wcs)"),
    ("ss_hot_hot_metal", "ss_hot", "1.32", "ss_hot with every extracted wire resistance of osc_core times 1.32, the high metal corner at 85 C"),
]
# Only the command benches that simulate osc_core's wires can scale them.
SCALED_BENCHES = ["core_op", "osc"]


def table(bench):
    path = ROOT / f"build/signoff/crossings.sim.{bench}/spec/table.md"
    if not path.is_file():
        return []
    rows = [line.strip().strip("|").split("|") for line in path.read_text().split("\n")[2:] if line.startswith("|")]
    return [[cell.strip() for cell in row] for row in rows]


def run(bench, corner, scale):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"]
    environment = dict(os.environ)
    if scale:
        environment["WIRE_SCALE"] = scale
    shown = (f"WIRE_SCALE={scale} " if scale else "") + " ".join(command)
    print(f"crossings: {shown}", flush=True)
    started = time.time()
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    return shown, done.returncode, time.time() - started, table(bench), done.stdout + done.stderr


def rst_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append("   * - " + row[0])
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def main():
    selected = sys.argv[1:] or [name for name, *_ in CROSSINGS]
    unknown = set(selected) - {name for name, *_ in CROSSINGS}
    if unknown:
        print(f"crossings: no crossing {', '.join(sorted(unknown))}", file=sys.stderr)
        return 2
    lines = ["Corner crossings", "================", "",
             "The corners in CI are not all the crossings that the specification's ranges allow. `make crossings` runs "
             "each block's shortest bench and one osc run at the crossings below, outside CI, and writes this page. "
             "Each table gives the command that made it and every row that the bench printed, met or not. "
             "signoff calls a run 'on the schematic' when any of its cells is a schematic: core_op and osc run on "
             "osc_core extracted with wire resistance and lo_buffer's schematic, bank on cap_bank and osc_core "
             "extracted, dac and bias on bias_dac and pierce_core extracted, and buffer on lo_buffer's schematic. "
             "Rows that the configuration binds at tt alone (supply_current, buffer_current, core_inversion) are "
             "printed against their typical limits for information.", ""]
    failures = 0
    for name, corner, scale, about in CROSSINGS:
        if name not in selected:
            continue
        lines += [about[0].upper() + about[1:], "-" * len(about), ""]
        for bench in BENCHES:
            if scale and bench not in SCALED_BENCHES:
                continue
            shown, code, seconds, rows, text = run(bench, corner, scale)
            lines += [f"``{shown}`` (exit {code}, {seconds:.0f} s)", ""]
            if not rows:
                reason = next((line for line in text.split("\n") if "fail" in line.lower()), "no table was written")
                lines += [f"No figures: {reason.strip()}", ""]
                failures += 1
                continue
            lines += rst_table(["Row", "Limit", "Value", "Unit", "Status"],
                               [[row[0], row[1], row[2], row[3], row[7]] for row in rows]) + [""]
            failures += sum("missed" in row[7] or "not measured" in row[7] for row in rows)
    (ROOT / "doc/crossings.rst").write_text("\n".join(lines))
    print(f"crossings: wrote doc/crossings.rst, {failures} rows missed or not measured")
    return 0


if __name__ == "__main__":
    sys.exit(main())
