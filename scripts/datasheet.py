#!/usr/bin/env python3
# Datasheet tables from a signoff run

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUES = ROOT / "build/signoff/pavpierce/spec/values.csv"
OUT = ROOT / "doc/datasheet.rst"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]

INTRO = """\
Datasheet
=========

This file is written by ``scripts/datasheet.py`` from the figures of one ``signoff run signoff/pavpierce.toml``. The
Netlist column says what each row was simulated on: *extracted* cells come from the drawn layouts (osc_core with its wire
resistance, the leaves with capacitance), *schematic* cells from the xschem leaves with junction areas and the estimated
wire loads of the top level, and *layout* rows measure drawn geometry. No figure is from the model yet, and a row with no
bench yet is not listed. Corners are tt (1.20 V, 27 C), ss_hot (1.08 V, 85 C, wcs passives), ss_cold (1.08 V, -40 C, wcs)
and ff_cold (1.32 V, -40 C, bcs). A value in bold misses its limit.

"""

# what each bench simulates, since signoff calls a run with any schematic cell a schematic one
NETLISTS = {
    "osc": "extracted osc_core, schematic lo_buffer",
    "core_op": "extracted osc_core, schematic lo_buffer",
    "bank": "extracted cap_bank and osc_core, schematic lo_buffer",
    "dac": "extracted bias_dac and pierce_core",
    "bias": "extracted bias_dac and pierce_core",
    "core_noise": "extracted leaves, schematic lo_buffer",
    "buffer": "schematic lo_buffer",
    "layout_rules": "layout of every drawn cell",
}

PLOTS = """
Curves
------

.. figure:: plots/bank_tuning.png

   Small-signal oscillation frequency against bank code at each corner, from the osc bench's small-signal pass (extracted osc_core).

.. figure:: plots/startup_tt.png

   Gate voltage and LO output from osc_en at tt, from the osc bench's transient (extracted osc_core).

.. figure:: plots/osc_core_layout.png

   osc_core as drawn: pierce_core under the coil terminals, cap_bank below it and bias_dac at the bottom.
"""


def rows():
    """The configuration's rows by name: limits, unit, words and corners."""
    found = {}
    for name in ("signoff/pavpierce.limits.toml", "signoff/pavpierce.toml"):
        for row in tomllib.loads((ROOT / name).read_text()).get("spec", []):
            found[row["name"]] = row
    return found


def limits(row):
    parts = [f"{word} {row[key]:g}" for key, word in (("min", "at least"), ("max", "at most")) if key in row]
    return ", ".join(parts) + (f" {row['unit']}" if row.get("unit") else "") + (" (stretch)" if row.get("stretch") else "")


def missed(row, value):
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


def read_values():
    if not VALUES.is_file():
        raise OSError(f"{VALUES} is missing: run signoff first")
    found = {}
    with open(VALUES, newline="") as stream:
        for entry in csv.DictReader(stream):
            value = float(entry["value"])
            if not math.isfinite(value):
                raise ValueError(f"row {entry['row']} at {entry['where']} has no finite value")
            found.setdefault(entry["row"], []).append((entry["where"], value, entry["netlist"]))
    if not found:
        raise ValueError(f"{VALUES} holds no figure")
    return found


def cell(row, values):
    if not values:
        return ""
    worst = max(values, key=lambda value: missed(row, value))
    text = f"{values[0]:.4g}" if len(values) == 1 else f"{min(values):.4g} to {max(values):.4g}"
    return f"**{text}**" if missed(row, worst) else text


def table(specification, measured):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit",
             *(f"     - {corner}" for corner in CORNERS), "     - Mismatch at tt", "     - Netlist"]
    for name, row in specification.items():
        if name not in measured:
            continue
        plain = {corner: [] for corner in CORNERS}
        samples = []
        for where, value, netlist in measured[name]:
            if netlist not in ("schematic", "configured", "layout"):
                raise ValueError(f"row {name} at {where} is from a {netlist} netlist, which this datasheet does not mark")
            match = re.fullmatch(r"(\w+)( sample \d+)?", where.split(",")[0])
            if not match or match[1] not in plain:
                raise ValueError(f"row {name}: unknown place {where!r}")
            (samples if match[2] or "samples" in where else plain[match[1]]).append(value)
        bench = row["figure"].split(".")[0]
        if bench not in NETLISTS:
            raise ValueError(f"row {name} comes from bench {bench}, whose netlist this datasheet does not know")
        lines += [f"   * - {row.get('about', name)}", f"     - {limits(row)}",
                  *(f"     - {cell(row, plain[corner])}" for corner in CORNERS), f"     - {cell(row, samples)}",
                  f"     - {NETLISTS[bench]}"]
    return "\n".join(lines) + "\n"


def main():
    print("datasheet: reading", VALUES.relative_to(ROOT))
    text = INTRO + "Figures\n-------\n\n" + table(rows(), read_values()) + PLOTS
    OUT.write_text(text)
    print("datasheet: wrote", OUT.relative_to(ROOT))


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"datasheet: failed: {error}", file=sys.stderr)
        sys.exit(1)
