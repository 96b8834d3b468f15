#!/usr/bin/env python3
# Oscillator bench

import os
import sys
from pathlib import Path

import spice_run
import two_port
import waveform

ROOT = Path(__file__).resolve().parent.parent
TARGET_HZ = 2.40e9
NOMINAL_DAC = 8
CODES = range(8)

# Frequencies are read from trapezoidal integration at 4 ps at most, which reads 2.4 GHz about 0.03 % low.
# OSC_STEP_PS may shorten the step for a convergence check outside CI; the point budget scales with it.
STEP = 4e-12
POINT_LIMIT = 20_000
EDGE = 100e-12
DRIVE_OHMS = 1e3
LOAD_FARADS = 100e-15

# The bank code is chosen from the small-signal network on the same netlist, since with the tank lines'
# resistance a transient costs about 30 ms a time point and a transient sweep of eight codes would take an hour.

# transient at the chosen code
ENABLE_AT = 2e-9
FINAL = (30e-9, 40e-9)
LOW_RAMP = (40e-9, 41e-9)
LOW_MEASURE = (48e-9, 56e-9)
HIGH_RAMP = (56e-9, 58e-9)
HIGH_MEASURE = (65e-9, 73e-9)
SETTLED_PCT = 3.0

PROBES = ["v(tank_g)", "v(tank_d)", "v(osc_en)", "v(lo)", "i(vsupply)"]


def environment():
    told = spice_run.signoff_environment(("HEADER", "NETLIST", "DIR", "CORNER", "VDD", "VDD_LO", "VDD_HI"))
    told["seed"] = os.environ.get("SIGNOFF_SEED", "")
    for name in ("vdd", "vdd_lo", "vdd_hi"):
        told[name] = float(told[name])
    return told


def logic(name, steps):
    """A logic waveform of 0 and 1 with real edges, as PWL points (time, level) from level changes."""
    points = [(0.0, steps[0][1])]
    for time, level in steps[1:]:
        points += [(time, points[-1][1]), (time + EDGE, level)]
    return f"v{name}_logic {name}_logic 0 pwl(" + " ".join(f"{time:.6g} {level}" for time, level in points) + ")"


def driver(name, steps):
    """A pin driven through the source resistance, high at the supply's level.

    A pin that changes follows vdd through the product of two voltages. A steady pin is a linear source, since
    that product stalls the drawn core's operating point at ff_cold, and with no steps the pin is a linear
    source at 0 V whose level alter sets (code times the supply)."""
    if steps is None:
        lines = [f"v{name}_level {name}_drive 0 dc 0"]
    elif len({level for _, level in steps}) == 1:
        lines = [f"b{name} {name}_drive 0 v={'v(vdd)' if steps[0][1] else '0'}"]
    else:
        lines = [logic(name, steps), f"b{name} {name}_drive 0 v=v(vdd)*v({name}_logic)"]
    return "\n".join(lines + [f"r{name} {name}_drive {name} {DRIVE_OHMS:g}"])


def circuit(told, title, supply, bank_steps, osc_steps, dac_code=NOMINAL_DAC):
    """The bench around pavpierce, up to its control section; with no bank_steps the bank's levels are steady."""
    dac = [(dac_code >> bit) & 1 for bit in range(4)]
    return [
        f"* {title} at {told['corner']}",
        f".include {told['header']}",
        f".include {told['netlist']}",
        f".include {ROOT / 'spice/osc_core.spice'}",
        f".include {ROOT / 'spice/pavpierce.spice'}",
        f".include {ROOT / 'benches/parts.spice'}",
        ".option method=trap",
        "",
        "* supplies",
        f"vsupply vdd 0 pwl({' '.join(f'{time:.6g} {volts:.6g}' for time, volts in supply)})",
        f"vbench bench_vdd 0 {told['vdd']:.6g}",
        "",
        "* oscillator, coil, reference and load",
        "xdut tank_g tank_d iref bias_en osc_en dac3 dac2 dac1 dac0 bank2 bank1 bank0 lo vdd 0 pavpierce",
        "xcoil tank_g tank_d coil",
        "xsink iref bench_vdd 0 iref_source",
        f"cload lo 0 {LOAD_FARADS:g}",
        "",
        "* digital pins",
        driver("bias_en", [(0.0, 1)]),
        driver("osc_en", osc_steps),
        *(driver(f"dac{bit}", [(0.0, dac[bit])]) for bit in range(4)),
        *(driver(f"bank{bit}", [(time, (code >> bit) & 1) for time, code in bank_steps]) if bank_steps else
          driver(f"bank{bit}", None) for bit in range(3)),
        "",
    ]


def small_signal_deck(told):
    """Each bank code's small-signal oscillation: Y of the tank with M1's gm taken out, and where det(Y) = 0."""
    lines = circuit(told, "small-signal frequency per bank code", [(0.0, told["vdd"])], None, [(0.0, 1)])
    lines += [two_port.TEST_CURRENTS, "", "* KLU factors the extracted RC network several times faster, in each AC point too",
              ".option klu", "", ".control"]
    for code in CODES:
        lines += [f"alter vbank{bit}_level dc = {((code >> bit) & 1) * told['vdd']:g}" for bit in range(3)]
        lines += [
            "op",
            two_port.admittance(),
            "let needed_im = imag((y11 * y22 - y12 * y12) / y12)",
            "meas ac f_small when needed_im=0 cross=1",
            f'echo "f_small_code{code} = $&f_small"',
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def small_signal(told):
    """{code: frequency in Hz} of the small-signal oscillation at every bank code."""
    folder = Path(told["dir"])
    path = folder / "small_signal.sp"
    path.write_text(small_signal_deck(told))
    print(f"osc: small-signal frequencies at {told['corner']}", file=sys.stderr)
    values = spice_run.read_values(spice_run.run_klu_first(path, folder / "small_signal.log"))
    return {code: spice_run.need(values, f"f_small_code{code}", "small_signal") for code in CODES}


def transient_deck(told, code, push, dac_code=NOMINAL_DAC, table="transient.txt"):
    """The transient deck: start from the settled bias at one code, then move the supply between its limits."""
    supply = [(0.0, told["vdd"])]
    stop = FINAL[1]
    if push:
        supply += [(LOW_RAMP[0], told["vdd"]), (LOW_RAMP[1], told["vdd_lo"]), (HIGH_RAMP[0], told["vdd_lo"]), (HIGH_RAMP[1], told["vdd_hi"])]
        stop = HIGH_MEASURE[1]
    lines = circuit(told, "oscillator start-up and supply steps", supply, [(0.0, code)], [(0.0, 0), (ENABLE_AT, 1)],
                    dac_code)
    lines += [
        "* KLU factors the extracted RC network several times faster than Sparse",
        ".option klu",
        "",
        ".control",
        "op",
        "let op_tank_d = v(tank_d)",
        "let op_idd = -i(vsupply)",
        "print op_tank_d",
        "print op_idd",
        "save " + " ".join(PROBES),
        f"tran {told['step']:g} {stop:g} 0 {told['step']:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {table} " + " ".join(PROBES),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def transient(told, code, push, dac_code=NOMINAL_DAC):
    """Run the transient deck and return the settled bias (drain voltage, supply current) and the waveforms."""
    folder = Path(told["dir"])
    table = folder / "transient.txt"
    table.unlink(missing_ok=True)
    path = folder / "transient.sp"
    path.write_text(transient_deck(told, code, push, dac_code, table.name))
    print(f"osc: transient at bank code {code} at {told['corner']}", file=sys.stderr)
    values = spice_run.read_values(spice_run.run_klu_first(path, folder / "transient.log"))
    bias = (spice_run.need(values, "op_tank_d", "transient"), spice_run.need(values, "op_idd", "transient"))
    return bias, spice_run.read_table(table, PROBES)


def figures(told, code, data, push):
    time, gate = data["time"], data["v(tank_g)"]
    found = {}
    frequency = waveform.frequency(time, gate, *FINAL)
    period = 1 / frequency
    found["f0_mhz"] = frequency / 1e6
    found["f0_error_pct"] = waveform.error_pct(frequency, TARGET_HZ)
    found["f0_offset_pct"] = waveform.offset_pct(frequency, TARGET_HZ)
    found["bank_code"] = code

    amplitude = waveform.amplitude(time, gate, *FINAL, period)
    found["amp_gate_mv"] = amplitude * 1e3
    middle = (FINAL[0] + FINAL[1]) / 2
    early = waveform.amplitude(time, gate, FINAL[0], middle, period)
    late = waveform.amplitude(time, gate, middle, FINAL[1], period)
    found["amp_drift_pct"] = 100 * (late - early) / late
    if abs(found["amp_drift_pct"]) > SETTLED_PCT:
        raise waveform.MeasureError(f"the amplitude still moves by {found['amp_drift_pct']:.1f} % across its window")
    found["amp_drain_mv"] = waveform.amplitude(time, data["v(tank_d)"], *FINAL, period) * 1e3

    edges = waveform.crossings(time, data["v(osc_en)"], told["vdd"] / 2, "rise")
    if len(edges) != 1:
        raise waveform.MeasureError(f"osc_en rose {len(edges)} times, not once")
    reached = waveform.time_to_fraction(time, gate, edges[0], FINAL[1], period, amplitude)
    found["t90_ns"] = (reached - edges[0]) * 1e9

    found["lo_swing_pct"] = 100 * waveform.least_swing(time, data["v(lo)"], *FINAL, period) / told["vdd"]
    found["idd_ma"] = -waveform.mean(time, data["i(vsupply)"], *FINAL) * 1e3

    if push:
        low = waveform.frequency(time, gate, *LOW_MEASURE)
        high = waveform.frequency(time, gate, *HIGH_MEASURE)
        slope = waveform.pushing(low, high, told["vdd_lo"], told["vdd_hi"])
        found["f_vdd_lo_mhz"] = low / 1e6
        found["f_vdd_hi_mhz"] = high / 1e6
        found["push_mhz_per_v"] = abs(slope) / 1e6
        found["push_signed_mhz_per_v"] = slope / 1e6
    return found


def step():
    chosen = float(os.environ.get("OSC_STEP_PS", "4")) * 1e-12
    if not 0 < chosen <= STEP:
        raise spice_run.SimulationError(f"OSC_STEP_PS must lie above 0 and at most {STEP * 1e12:g}")
    return chosen


def main():
    told = environment()
    told["step"] = step()
    scale = spice_run.wire_scale(told)
    push = not told["seed"]

    frequencies = small_signal(told)
    code, _ = waveform.nearest(frequencies, TARGET_HZ)
    bias, data = transient(told, code, push)
    points = len(data["time"])
    limit = POINT_LIMIT * STEP / told["step"]
    if points > limit:
        raise spice_run.SimulationError(f"the run took {points} time points, over the bench's {limit:.0f}")

    found = figures(told, code, data, push)
    found["f0_small_signal_pct"] = waveform.offset_pct(found["f0_mhz"] * 1e6, frequencies[code])
    found["range_top_pct"], found["range_bottom_pct"] = waveform.range_margins(frequencies, TARGET_HZ)
    for number, frequency in frequencies.items():
        found[f"f_small_code{number}_mhz"] = frequency / 1e6
    found["op_tank_d_mv"] = bias[0] * 1e3
    found["op_idd_ma"] = bias[1] * 1e3
    found["wire_scale"] = scale
    found["time_points"] = points
    spice_run.report(found)


if __name__ == "__main__":
    try:
        main()
    except (spice_run.SimulationError, waveform.MeasureError) as error:
        print(f"osc: failed: {error}", file=sys.stderr)
        sys.exit(1)
