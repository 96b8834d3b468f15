#!/usr/bin/env python3
# Datasheet tables from a signoff run

import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUES = ROOT / "build/signoff/pavpierce/spec/values.csv"
REPORT = ROOT / "build/signoff/pavpierce/report.json"
PENDING = ROOT / "signoff/pending"
SEQUENCER = ROOT / "rtl/pavpierce_seq.sv"
PORTING = ROOT / "doc/porting.rst"
CLOCK_MHZ = 32.0
DRAWN = ["osc_core", "pierce_core", "cap_bank", "bias_dac"]
MODEL_RUN = ROOT / "build/signoff/pavpierce/spec/model"
SWEEP_RUN = ROOT / "build/signoff/pavpierce.sim.model/spec/model/tt"
CODE_FIGURES = [
    ("ib_code{code}_ua", "core current, DAC output (uA)", "{:.0f}"),
    ("amp_tran_code{code}_mv", "gate amplitude, transistors (mV)", "{:.1f}"),
    ("amp_model_code{code}_mv", "gate amplitude, model (mV)", "{:.1f}"),
    ("idd_code{code}_ma", "running supply current, buffer included (mA)", "{:.3f}"),
    ("pn_1mhz_dbc_code{code}", "phase noise at 1 MHz, model (dBc/Hz)", "{:.1f}"),
    ("fom_core_dbc_code{code}", "FoM with the core's power (dBc/Hz)", "{:.1f}"),
    ("fom_total_dbc_code{code}", "FoM with the running supply current (dBc/Hz)", "{:.1f}"),
]
MODEL_FIGURES = [
    ("bank_code", "bank code nearest 2.40 GHz in the model's network", "{:.0f}"),
    ("f0_model_mhz", "f0 of the network at that code (MHz)", "{:.1f}"),
    ("gmcrit_ms", "Gmcrit of the network (mS)", "{:.3f}"),
    ("gmcrit_wo_gds_ms", "Gmcrit with M1's gds taken out of G2 (mS)", "{:.3f}"),
    ("drain_ratio", "drain to gate amplitude ratio k of the network", "{:.3f}"),
    ("n0", "weak-inversion slope factor n0", "{:.3f}"),
    ("n_eff", "n_eff = Ib / (gm UT)", "{:.3f}"),
    ("ut_mv", "UT (mV)", "{:.2f}"),
    ("icrit_ua", "Icrit = Gmcrit n_eff UT (uA)", "{:.1f}"),
    ("chi", "chi at the model's amplitude", "{:.3f}"),
    ("q_eff", "effective tank Q", "{:.2f}"),
    ("gamma_eq", "gamma_eq with the DAC and buffer attached", "{:.3f}"),
    ("dac_noise_db", "DAC's share of the drain noise (dB)", "{:.2f}"),
    ("amp_model_mv", "gate amplitude, model on M1's Id(Vg, Vd) surface (mV)", "{:.1f}"),
    ("amp_bessel_mv", "gate amplitude, Bessel ratio with n_eff (mV)", "{:.1f}"),
    ("amp_tran_mv", "gate amplitude, transistors (mV)", "{:.1f}"),
    ("amp_error_signed_pct", "model against transistors (%)", "{:+.2f}"),
    ("pn_1mhz_dbc", "phase noise at 1 MHz (dBc/Hz)", "{:.1f}"),
    ("fom_core_dbc", "FoM with the core's power, DAC current times vdd (dBc/Hz)", "{:.1f}"),
    ("fom_total_dbc", "FoM with the running supply current times vdd (dBc/Hz)", "{:.1f}"),
    ("cpu_s", "bench CPU time (s)", "{:.0f}"),
]
OUT = ROOT / "doc/datasheet.rst"
OSC_BENCH = ROOT / "benches/osc.py"
# conditions of use, stated where the coil and the DAC code are introduced and again in the ports table
COIL_ALONE = ("Every figure holds with the coil alone across tank_g and tank_d. Capacitance added there (pads, ESD, board) "
              "lowers f0, and only the margin of bank code 0 above 2.40 GHz can absorb it.")
LOW_CODES = ("The specification's rows hold at code 8, and codes 7 to 15 are characterised at tt. The oscillator can fail "
             "to start at the lowest codes.")
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]

INTRO = f"""\
Datasheet
=========

pavpierce is a 2.4 GHz single-transistor Pierce LC oscillator on IHP SG13G2, the local-oscillator core of a low-power
IoT radio, with a 2.932 nH coil of Q = 10 off the chip.
{COIL_ALONE}
This file is written by ``scripts/datasheet.py`` and its plots by
``scripts/plots.py`` (``make datasheet``), from the figures of one ``signoff run signoff/pavpierce.toml`` and of
``make amplitude-sweep``. Each row is marked by the kind of its figure: *model* figures
come from the Pierce equations fed by block simulations at the same corner, *extracted* figures from transistor runs on
the drawn layouts (osc_core with its wire resistance, the leaves with capacitance; lo_buffer stays a schematic),
*schematic* figures from the xschem leaves with junction areas and estimated wire loads, *layout* figures from drawn
geometry, and *logic* figures from the sequencer's testbench and flow. Phase noise is an estimate built from ngspice
.noise, not a periodic noise analysis. Corners are tt (1.20 V, 27 C), ss_hot (1.08 V, 85 C, wcs passives), ss_cold
(1.08 V, -40 C, wcs) and ff_cold (1.32 V, -40 C, bcs). A value in bold misses its limit.

"""

PUSHING = """
Frequency pushing is read {start:g} to {end:g} ns after each supply step, before the bias and the bank's off units settle, so
the settled pushing is larger.
"""

PORTS = f"""
Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Kind
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - tank_g, tank_d
     - analog
     - coil terminals, the gate and the drain of M1. {COIL_ALONE}
   * - iref
     - analog in
     - 20 uA sourced into the pin by the radio's bias block, which ends in an on-chip NMOS diode
   * - bias_en
     - digital in
     - powers the reference, filter and DAC, whose current flows into a dummy
   * - osc_en
     - digital in
     - steers the settled current into the core and enables the buffer
   * - dac[3:0]
     - digital in
     - core current in steps of 60 uA over a 540 uA base, nominal code 8 (1020 uA). {LOW_CODES}
   * - bank[2:0]
     - digital in
     - coarse tuning, a larger code lowers f0 by about 1.5 % a step
   * - lo
     - digital out
     - rail-to-rail LO into the 100 fF mixer load
"""

MODES = """
Modes and sequence
------------------

.. list-table::
   :header-rows: 1

   * - Mode
     - bias_en
     - osc_en
     - Behaviour
   * - off
     - 0
     - 0
     - gate line at vdd, cascode bias and iref pin held at vss, leakage only
   * - bias
     - 1
     - 0
     - the DAC current flows into the dummy while the filter settles through its bypass
   * - run
     - 1
     - 1
     - bypass open, current steered into the core, buffer enabled
   * - stop
     - 1
     - 0
     - current back to the dummy, the tank decays

The sequencer pavpierce_seq runs on the 32 MHz reference clock with an asynchronous active-low reset. When run is
asserted it raises bias_en at the next edge, osc_en {settle} cycles later ({settle_ns:.0f} ns, against the bias bench's
slowest settling of {settling:.1f} ns) and ready {start} cycles after that ({start_ns:.0f} ns, against the start-up row's
150 ns). When run falls, osc_en and ready fall at the next edge and bias_en one cycle later.
"""

# kind of each bench's figures and what it simulates, since signoff calls a run with any schematic cell a schematic one
NETLISTS = {
    "osc": ("extracted", "osc_core extracted, lo_buffer schematic"),
    "core_op": ("extracted", "osc_core extracted, lo_buffer schematic"),
    "bank": ("extracted", "cap_bank and osc_core extracted, lo_buffer schematic"),
    "dac": ("extracted", "bias_dac and pierce_core extracted"),
    "bias": ("extracted", "bias_dac and pierce_core extracted"),
    "core_noise": ("extracted", "the leaves extracted, lo_buffer schematic"),
    "buffer": ("schematic", "lo_buffer schematic"),
    "layout_rules": ("layout", "every drawn cell's GDS"),
    "model": ("model", "Pierce equations fed by runs of osc_core and the leaves extracted, lo_buffer schematic"),
    "system": ("extracted", "osc_core extracted, lo_buffer schematic, pavpierce_seq in Icarus"),
    "seq_sim": ("logic", "pavpierce_seq RTL in Icarus"),
    "seq_flow": ("logic", "pavpierce_seq routed in the stock OpenROAD flow"),
}

PLOTS = """
Curves
------

.. figure:: plots/bank_tuning.png

   Small-signal oscillation frequency against bank code at each corner, from the osc bench's small-signal pass (extracted osc_core).

.. figure:: plots/startup_tt.png

   Gate voltage and LO output from osc_en at tt, from the osc bench's transient (extracted osc_core).

.. figure:: plots/amplitude_code.png

   Peak gate amplitude against DAC code at tt: the model on M1's own Id(Vg, Vd) surface (model bench) and the transistors' transient at codes 7, 8, 10, 12 and 15 (make amplitude-sweep), both on the extracted osc_core.

.. figure:: plots/phase_noise.png

   Phase noise against offset at each corner from the model (model bench), an estimate built from ngspice .noise and the Pierce equations, not a periodic noise analysis.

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
             *(f"     - {corner}" for corner in CORNERS), "     - Mismatch at tt", "     - Kind", "     - Bench and netlist"]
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
                  f"     - {NETLISTS[bench][0]}", f"     - {bench}: {NETLISTS[bench][1]}"]
    return "\n".join(lines) + "\n"


def pushing():
    """When the osc bench reads its pushing figure: the delays of its two windows after their supply ramps, in ns."""
    text = OSC_BENCH.read_text()
    found = {}
    for name in ("LOW_RAMP", "LOW_MEASURE", "HIGH_RAMP", "HIGH_MEASURE"):
        match = re.search(rf"^{name} = \(([0-9.e+-]+), ([0-9.e+-]+)\)$", text, re.MULTILINE)
        if not match:
            raise ValueError(f"{OSC_BENCH.name} gives no {name}")
        found[name] = (float(match[1]), float(match[2]))
    delays = {tuple(round((edge - found[f"{side}_RAMP"][1]) * 1e9, 3) for edge in found[f"{side}_MEASURE"])
              for side in ("LOW", "HIGH")}
    if len(delays) != 1:
        raise ValueError(f"{OSC_BENCH.name} reads its two pushing windows at different delays after their ramps")
    start, end = delays.pop()
    return PUSHING.format(start=start, end=end)


def parameter(text, name):
    match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
    if not match:
        raise ValueError(f"{SEQUENCER.name} gives no parameter {name}")
    return int(match[1])


def modes(measured):
    text = SEQUENCER.read_text()
    settle, start = parameter(text, "SETTLE"), parameter(text, "START")
    settling = max(value for _, value, _ in measured.get("bias_settling", [("", math.nan, "")]))
    if not math.isfinite(settling):
        raise ValueError("the run holds no bias_settling figure")
    period = 1e3 / CLOCK_MHZ
    return MODES.format(settle=settle, settle_ns=settle * period, start=start, start_ns=start * period,
                        settling=settling)


def porting():
    """The porting note's first section, which summarises it."""
    if not PORTING.is_file():
        raise OSError(f"{PORTING} is missing")
    lines = PORTING.read_text().split("\n")
    body = []
    for line in lines[3:]:
        if re.fullmatch(r"[-=~^]{3,}", line.strip()) and body:
            body.pop()
            break
        body.append(line)
    summary = "\n".join(body).strip()
    if not summary:
        raise ValueError(f"{PORTING} has no opening section")
    return "\nPorting note, in short\n----------------------\n\n" + summary + "\n\nThe whole note is doc/porting.rst.\n"


def logged_values(path):
    if not path.is_file():
        raise OSError(f"{path} is missing: run signoff, and make amplitude-sweep for the DAC codes besides 8")
    found = {}
    for line in path.read_text().split("\n"):
        name, equals, value = line.partition(" = ")
        if equals:
            found[name.strip()] = float(value)
    return found


def model_table():
    """The model bench's figures at every corner."""
    lines = ["", "Model at every corner", "---------------------", "",
             "The model bench feeds the Pierce equations from block runs of the extracted osc_core and leaves at each "
             "corner, and compares their amplitude with one transistor transient at the same codes. These figures are "
             "model figures, except the transistors' amplitude.", "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Figure", *(f"     - {corner}" for corner in CORNERS)]
    found = {corner: logged_values(MODEL_RUN / corner / "command.log") for corner in CORNERS}
    for name, about, form in MODEL_FIGURES:
        missing = [corner for corner in CORNERS if name not in found[corner]]
        if missing:
            raise ValueError(f"the model run at {', '.join(missing)} printed no {name}")
        lines += [f"   * - {about}", *(f"     - {form.format(found[corner][name])}" for corner in CORNERS)]
    return "\n".join(lines) + "\n"


def code_table():
    """Amplitude, supply current, phase noise and FoM against the DAC code at tt, from the model bench's run at the
    nominal code and from make amplitude-sweep."""
    main = logged_values(MODEL_RUN / "tt/command.log")
    sweep = logged_values(SWEEP_RUN / "command.log")
    codes = sorted({int(name[len("amp_tran_code"):-len("_mv")]) for name in sweep
                    if name.startswith("amp_tran_code") and name.endswith("_mv")} | {8})
    if len(codes) < 3:
        raise ValueError("the amplitude sweep holds fewer than two DAC codes besides 8")
    lines = ["", "DAC code at tt", "--------------", "",
             f"{LOW_CODES} A radio that needs more phase-noise margin can run a higher DAC code. "
             "The transistor figures come from transients of the extracted osc_core at the bank code nearest 2.40 GHz "
             "(model bench, code 8 in the "
             "signoff run, the others from ``make amplitude-sweep``), and phase noise and FoM from the model with "
             "each code's own drain noise.", "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Figure", *(f"     - code {code}" for code in codes)]
    for pattern, about, form in CODE_FIGURES:
        cells = []
        for code in codes:
            name = pattern.format(code=code)
            source = main if code == 8 else sweep
            if name == "amp_tran_code8_mv":
                name = "amp_tran_mv"
            if name not in source:
                raise ValueError(f"the model run of code {code} printed no {name}")
            cells.append(form.format(source[name]))
        lines += [f"   * - {about}", *(f"     - {cell}" for cell in cells)]
    return "\n".join(lines) + "\n"


def drawn_blocks():
    """Each drawn block's own configuration: its verdict, DRC, LVS and row on the extracted netlist."""
    lines = ["", "Drawn blocks", "------------", "",
             "Each drawn cell is signed off alone by ``signoff run signoff/CELL.toml`` (kind analog), with one row on its "
             "extracted netlist at the four corners.", "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Cell", "     - Verdict", "     - DRC", "     - LVS", "     - Row", "     - Limit", "     - Worst",
             "     - Area (um2)"]
    for cell in DRAWN:
        folder = ROOT / "build/signoff" / cell
        if not (folder / "report.json").is_file():
            raise OSError(f"{folder / 'report.json'} is missing: run signoff on signoff/{cell}.toml first")
        report = json.loads((folder / "report.json").read_text())
        specification = tomllib.loads((ROOT / f"signoff/{cell}.toml").read_text()).get("spec", [])
        if len(specification) != 1:
            raise ValueError(f"signoff/{cell}.toml holds {len(specification)} rows, not one")
        row = specification[0]
        worst = report["figures"].get(f"spec.{row['name']}")
        if worst is None:
            raise ValueError(f"the run of {cell} holds no figure for {row['name']}")
        lines += [f"   * - {cell}", f"     - {report['verdict']}",
                  *(f"     - {report['checks'].get(check, {}).get('status', 'not run')}" for check in ("drc", "lvs")),
                  f"     - {row.get('about', row['name'])}", f"     - {limits(row)}", f"     - {worst:.4g}",
                  f"     - {report['figures'].get(f'{cell}.area_um2', math.nan):.0f}"]
    return "\n".join(lines) + "\n"


def open_checks():
    """Every check of the run that was not applicable, not met, noted or pending, with its reason."""
    if not REPORT.is_file():
        raise OSError(f"{REPORT} is missing: run signoff first")
    report = json.loads(REPORT.read_text())
    lines = ["", "Checks skipped, waived or unmet", "-------------------------------", "",
             f"The run's verdict was {report['verdict']}. Only SIGNOFF PASS signs the IP off.", ""]
    for name, check in report["checks"].items():
        if check["status"] == "n/a":
            lines.append(f"- Check {name} did not apply: {'; '.join(check['notes'])}.")
        for item in check["items"]:
            if item["status"] not in ("pass", "n/a"):
                lines.append(f"- {name}: {item['name']} {item['status']}: {item['text']}")
        if check["status"] != "n/a":
            lines += [f"- {name}, note: {note}" for note in check["notes"]]
    lines += ["", "Open items of ``signoff/pending``, each with its reason:", ""]
    entries = [line for line in PENDING.read_text().split("\n") if line.strip() and not line.startswith("#")]
    for line in entries:
        key, _, reason = line.partition(" ")
        lines.append(f"- ``{key}``: {reason.strip()}")
    return "\n".join(lines) + "\n"


def main():
    print("datasheet: reading", VALUES.relative_to(ROOT))
    measured = read_values()
    text = (INTRO + "Figures\n-------\n\n" + table(rows(), measured) + pushing() + model_table() + code_table() + PORTS + modes(measured) + drawn_blocks() + porting() + PLOTS
            + open_checks())
    OUT.write_text(text)
    print("datasheet: wrote", OUT.relative_to(ROOT))


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"datasheet: failed: {error}", file=sys.stderr)
        sys.exit(1)
