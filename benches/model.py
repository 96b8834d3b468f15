#!/usr/bin/env python3
# Pierce model bench

import cmath
import math
import os
import sys
from pathlib import Path

import numpy as np

import core_noise
import core_op
import netlist
import osc
import spice_run
import two_port
import waveform

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import pierce

ROOT = Path(__file__).resolve().parent.parent
TARGET_HZ = 2.40e9
OFFSET_HZ = 1e6
COIL_H = two_port.COIL_H
COIL_OHMS = two_port.COIL_OHMS
NOMINAL_DAC = osc.NOMINAL_DAC
BANK_CODES = range(8)
PLOT_CODES = range(4, 16)
AC_POINTS = two_port.AC_POINTS
AC_BAND = two_port.AC_BAND
TANK_NAMES = ["tank_c1", "tank_c2", "tank_c3", "tank_g1", "tank_g2", "tank_g3", "tank_gm"]

# M1's surface Id(Vg, Vd): the drawn leaf's gate and drain swept about the operating point. The drain spans at
# least the gate's range times |k|, since it swings in antiphase by that ratio.
SWEEP_VOLTS = 0.6
GATE_STEP = 0.005
DRAIN_STEP = 0.01
SURFACE_NAMES = ["gate_volts", "drain_volts", "drain_current"]

# The slope factor in weak inversion is read where the curve lies between these shares of the bias current,
# below the onset of moderate inversion and above the junction leakage at the drain.
WEAK_SHARES = (1e-5, 1e-3)

# The transient only reads an amplitude, so its step is coarser than the osc bench's 4 ps. MODEL_STEP_PS may set
# another step for a convergence check outside CI.
STEP = 10e-12
POINT_LIMIT = 8_000
SETTLED_PCT = 2.0

TANK_DECK = """* tank and operating point per bank code at {corner}
{circuit}

* pins through 1 kohm, enabled, at DAC code {dac_code}
rbias_en vdd bias_en 1k
rosc_en vdd osc_en 1k
{pins}

{test_currents}

* die temperature as a node
btemp temp_c 0 v=temper
rtemp temp_c 0 1meg

* KLU factors the extracted RC network several times faster than Sparse, in each AC point too
.option klu

.control
set wr_singlescale
set wr_vecnames

foreach code {bank_codes}
  let level2 = floor($code / 4) * {vdd}
  let level1 = (floor($code / 2) - 2 * floor($code / 4)) * {vdd}
  let level0 = ($code - 2 * floor($code / 2)) * {vdd}
  alter vbank2 dc = $&level2
  alter vbank1 dc = $&level1
  alter vbank0 dc = $&level0
  op
  let op_id = {ids}
  let op_gds = {gds}
  let op_gate = v(tank_g)
  let op_drain = v(tank_d)
  let op_celsius = v(temp_c)
  echo "op_id_bank$code = $&op_id"
  echo "op_gds_bank$code = $&op_gds"
  echo "op_gate_bank$code = $&op_gate"
  echo "op_drain_bank$code = $&op_drain"
  echo "op_celsius_bank$code = $&op_celsius"

{admittance}

  * Take the bench's coil out of Y, and M1's gm with it, to leave the tank's capacitances and losses.
  let omega = 2 * pi * real(frequency)
  let coil = 1 / ({coil_ohms} + j(omega * {coil_h}))
  let shunt_g = y11 + y12
  let shunt_d = y22 + y12
  let across = -(y12 + coil)
  let tank_c1 = imag(shunt_g) / omega
  let tank_c2 = imag(shunt_d) / omega
  let tank_c3 = imag(across) / omega
  let tank_g1 = real(shunt_g)
  let tank_g2 = real(shunt_d)
  let tank_g3 = real(across)
  let tank_gm = real(y21 - y12)
  wrdata tank_code$code {tank_names}
end

.endc
.end
"""

DAC_DECK = """* operating point per DAC code at bank code {bank_code} at {corner}
{circuit}

* pins through 1 kohm, enabled, at bank code {bank_code}
rbias_en vdd bias_en 1k
rosc_en vdd osc_en 1k
{pins}

* KLU factors the extracted RC network several times faster than Sparse
.option klu

.control
foreach dac {dac_codes}
  let level3 = floor($dac / 8) * {vdd}
  let level2 = (floor($dac / 4) - 2 * floor($dac / 8)) * {vdd}
  let level1 = (floor($dac / 2) - 2 * floor($dac / 4)) * {vdd}
  let level0 = ($dac - 2 * floor($dac / 2)) * {vdd}
  alter vdac3 dc = $&level3
  alter vdac2 dc = $&level2
  alter vdac1 dc = $&level1
  alter vdac0 dc = $&level0
  op
  let op_id = {ids}
  echo "op_id_dac$dac = $&op_id"
end
.endc
.end
"""

SURFACE_DECK = """* drain current of M1 in the drawn pierce_core over gate and drain at {corner}
.include {header}
.include {netlist}

xcore gate drain 0 pierce_core
vgate gate 0 dc {gate}
vdrain drain 0 dc {drain}

.control
set wr_singlescale
set wr_vecnames
dc vgate {gate_low} {gate_high} {gate_step} vdrain {drain_low} {drain_high} {drain_step}
let gate_volts = v(gate)
let drain_volts = v(drain)
let drain_current = -i(vdrain)
wrdata surface.txt {names}
.endc
.end
"""


def pins(dac_code, supply, bank_code=0):
    lines = []
    for bit in (3, 2, 1, 0):
        lines += [f"vdac{bit} dac{bit}_drive 0 dc {supply if (dac_code >> bit) & 1 else 0}",
                  f"rdac{bit} dac{bit}_drive dac{bit} 1k"]
    for bit in (2, 1, 0):
        lines += [f"vbank{bit} bank{bit}_drive 0 dc {supply if (bank_code >> bit) & 1 else 0}",
                  f"rbank{bit} bank{bit}_drive bank{bit} 1k"]
    return "\n".join(lines)


def tank_deck(told, fingers, top_files):
    def total(parameter):
        return " + ".join(f"@n.{path}.nsg13_lv_nmos[{parameter}]" for path in fingers)
    return TANK_DECK.format(
        corner=told["corner"], circuit=core_op.circuit(told, top_files), vdd=told["vdd"], dac_code=NOMINAL_DAC,
        pins=pins(NOMINAL_DAC, told["vdd"]), bank_codes=" ".join(str(code) for code in BANK_CODES),
        ids=total("ids"), gds=total("gds"),
        test_currents=two_port.TEST_CURRENTS, admittance=two_port.admittance("  "), coil_ohms=COIL_OHMS,
        coil_h=COIL_H, tank_names=" ".join(TANK_NAMES))


def dac_deck(told, fingers, top_files, bank_code):
    return DAC_DECK.format(
        corner=told["corner"], circuit=core_op.circuit(told, top_files), vdd=told["vdd"], bank_code=bank_code,
        pins=pins(NOMINAL_DAC, told["vdd"], bank_code), dac_codes=" ".join(str(code) for code in PLOT_CODES),
        ids=" + ".join(f"@n.{path}.nsg13_lv_nmos[ids]" for path in fingers))


def passive(table, gds=0.0):
    """The tank's two-port as Y(frequency), interpolated from one bank code's table, with gds taken out of G2."""
    frequency = table["frequency"]

    def admittance(point):
        if not frequency[0] <= point <= frequency[-1]:
            raise ValueError(f"{point:g} Hz lies outside the tank's table")
        values = {name: float(np.interp(point, frequency, table[name])) for name in TANK_NAMES}
        return pierce.tank(values["tank_c1"], values["tank_g1"], values["tank_c2"], values["tank_g2"] - gds,
                           values["tank_c3"], values["tank_g3"])(point)
    return admittance


def at(table, name, frequency):
    return float(np.interp(frequency, table["frequency"], table[name]))


def solve_codes(tables):
    """{code: (frequency, Gmcrit)} of the model's network with the bench's coil at every bank code."""
    return {code: pierce.oscillation(passive(table), COIL_H, COIL_OHMS, table["frequency"][0], table["frequency"][-1])
            for code, table in tables.items()}


def slope_floor(voltage, current, thermal, bias):
    """Least slope factor 1 / (UT dln(Id)/dVg) where the curve lies in the weak-inversion window of the bias."""
    voltage, current = np.asarray(voltage, float), np.asarray(current, float)
    inside = (current > WEAK_SHARES[0] * bias) & (current < WEAK_SHARES[1] * bias)
    if inside.sum() < 3:
        raise ValueError("the transfer curve holds fewer than 3 points in weak inversion")
    slope = np.gradient(np.log(np.clip(current, 1e-30, None)), voltage)
    found = 1 / (thermal * slope[inside])
    if not np.all(found > 0):
        raise ValueError("the transfer curve falls in weak inversion")
    return float(found.min())


def surface_grid(data):
    """(gate, drain, current) of a nested sweep, the gate inner: the two axes and the current as gate rows by drain
    columns."""
    gate, drain, current = (np.asarray(data[name], float) for name in SURFACE_NAMES)
    changes = np.flatnonzero(np.diff(drain) != 0)
    if len(changes) == 0:
        raise ValueError("the surface holds one drain voltage")
    count = int(changes[0]) + 1
    if len(gate) % count or len(gate) // count < 2:
        raise ValueError(f"the surface's {len(gate)} rows do not make whole sweeps of {count} gate voltages")
    shape = (len(gate) // count, count)
    gate, drain, current = gate.reshape(shape), drain.reshape(shape), current.reshape(shape)
    if not (np.allclose(gate, gate[0], rtol=0, atol=1e-9) and np.allclose(drain, drain[:, :1], rtol=0, atol=1e-9)):
        raise ValueError("the surface is not a regular grid of gate and drain voltages")
    return gate[0], drain[:, 0], current.T


def column(drain, volts):
    """Index of the swept drain voltage at volts, which the sweep must hold."""
    index = int(np.argmin(np.abs(drain - volts)))
    if abs(drain[index] - volts) > 1e-6:
        raise ValueError(f"the surface holds no drain voltage at {volts:g} V")
    return index


def phasor(time, value, start, stop, frequency):
    """(mean, complex fundamental) of value over the whole periods from start, within stop."""
    end = min(stop, start + int((stop - start) * frequency) / frequency)
    time, value = waveform.window(time, value, start, end)
    spread = time[-1] - time[0]
    rotation = np.exp(-2j * np.pi * frequency * time)
    return float(np.trapezoid(value, time) / spread), complex(2 * np.trapezoid(value * rotation, time) / spread)


def agreement(model, transistors):
    """(magnitude, signed) error of the model's amplitude against the transistors' in %."""
    if not transistors > 0:
        raise ValueError(f"the transistor amplitude {transistors:g} V is not positive")
    signed = 100 * (model - transistors) / transistors
    return abs(signed), signed


def settled_amplitude(data, start, stop, period):
    """Peak gate amplitude over the window, or a MeasureError if the gate does not swing or still moves."""
    time, gate = data["time"], data["v(tank_g)"]
    amplitude = waveform.amplitude(time, gate, start, stop, period)
    if amplitude < 0.01:
        raise waveform.MeasureError(f"the gate swings by {amplitude * 1e3:.2f} mV, so the core does not oscillate")
    middle = (start + stop) / 2
    early = waveform.amplitude(time, gate, start, middle, period)
    late = waveform.amplitude(time, gate, middle, stop, period)
    drift = 100 * (late - early) / late
    if abs(drift) > SETTLED_PCT:
        raise waveform.MeasureError(f"the amplitude still moves by {drift:.2f} % across its window")
    return amplitude, drift


def step():
    chosen = float(os.environ.get("MODEL_STEP_PS", f"{STEP * 1e12:g}")) * 1e-12
    if not 0 < chosen <= STEP:
        raise spice_run.SimulationError(f"MODEL_STEP_PS must lie above 0 and at most {STEP * 1e12:g}")
    return chosen


def sweep_codes():
    """DAC codes of the optional amplitude sweep, from MODEL_SWEEP_CODES (for example "7 10 12 15")."""
    text = os.environ.get("MODEL_SWEEP_CODES", "").split()
    try:
        codes = [int(word) for word in text]
    except ValueError:
        raise ValueError(f"MODEL_SWEEP_CODES holds {' '.join(text)!r}, not DAC codes") from None
    if any(code not in PLOT_CODES for code in codes):
        raise ValueError(f"MODEL_SWEEP_CODES must lie within {PLOT_CODES.start} to {PLOT_CODES.stop - 1}")
    return codes


def run_tank(told, top_files):
    fingers = core_op.core_fingers([told["netlist"], *top_files])
    folder = Path(told["dir"])
    path = folder / "model_tank.sp"
    path.write_text(tank_deck(told, fingers, top_files))
    print(f"model: tank and operating point of {len(fingers)} fingers at {told['corner']}", file=sys.stderr)
    values = spice_run.read_values(spice_run.run_klu_first(path, folder / "model_tank.log"))
    tables = {code: spice_run.read_table(folder / f"tank_code{code}", TANK_NAMES, "frequency")
              for code in BANK_CODES}
    return values, tables


def run_dac_codes(told, top_files, bank_code):
    """{name: value} of M1's current at every DAC code the bench models, at the bank code."""
    fingers = core_op.core_fingers([told["netlist"], *top_files])
    folder = Path(told["dir"])
    path = folder / "model_dac.sp"
    path.write_text(dac_deck(told, fingers, top_files, bank_code))
    print(f"model: operating point per DAC code at bank code {bank_code} at {told['corner']}", file=sys.stderr)
    return spice_run.read_values(spice_run.run_klu_first(path, folder / "model_dac.log"))


def run_surface(told, gate, drain, reach):
    """(gate, drain, current) of M1's surface about the operating point, the drain spanning reach times the gate."""
    folder = Path(told["dir"])
    path = folder / "model_surface.sp"
    table = folder / "surface.txt"
    table.unlink(missing_ok=True)
    gate_steps = round(SWEEP_VOLTS / GATE_STEP)
    drain_steps = math.ceil(SWEEP_VOLTS * max(1.0, reach) / DRAIN_STEP)
    path.write_text(SURFACE_DECK.format(
        corner=told["corner"], header=told["header"], netlist=told["netlist"], gate=f"{gate:.9g}", drain=f"{drain:.9g}",
        gate_low=f"{gate - gate_steps * GATE_STEP:.9g}", gate_high=f"{gate + gate_steps * GATE_STEP:.9g}",
        gate_step=f"{GATE_STEP:g}", drain_low=f"{drain - drain_steps * DRAIN_STEP:.9g}",
        drain_high=f"{drain + drain_steps * DRAIN_STEP:.9g}", drain_step=f"{DRAIN_STEP:g}",
        names=" ".join(SURFACE_NAMES)))
    print(f"model: surface of M1 about {gate * 1e3:.1f} mV, {drain * 1e3:.1f} mV at {told['corner']}", file=sys.stderr)
    spice_run.run(path, folder / "model_surface.log")
    return surface_grid(spice_run.read_table(table, SURFACE_NAMES, "v-sweep", rising=False))


def main():
    told = spice_run.signoff_environment(("HEADER", "NETLIST", "DIR", "CORNER", "VDD"))
    told["vdd"] = float(told["vdd"])
    told["step"] = step()
    top_files = [path for path in core_op.OPTIONAL_TOP_FILES if path.is_file()] + core_op.TOP_FILES
    found = {}

    # Solve the network at every bank code
    values, tables = run_tank(told, top_files)
    solved = solve_codes(tables)
    code, _ = waveform.nearest({number: frequency for number, (frequency, _) in solved.items()}, TARGET_HZ)
    frequency, gm_critical = solved[code]
    table = tables[code]

    def op(name):
        return spice_run.need(values, f"op_{name}_bank{code}", "model_tank")

    # Take M1's bias, gm and UT at the chosen code
    current = op("id")
    gm = at(table, "tank_gm", frequency)
    kelvin = op("celsius") + 273.15
    thermal = pierce.thermal_voltage(kelvin)
    effective = current / (gm * thermal)
    c1, c2, c3 = (at(table, name, frequency) for name in ("tank_c1", "tank_c2", "tank_c3"))

    # Take M1's output conductance out of the drain-side loss, since the surface holds it
    gds = op("gds")
    bare = passive(table, gds)
    bare_frequency, bare_gmcrit = pierce.oscillation(bare, COIL_H, COIL_OHMS, table["frequency"][0],
                                                     table["frequency"][-1])
    ratio = pierce.drain_ratio(bare, COIL_H, COIL_OHMS, bare_frequency)

    # Balance the currents on M1's own surface. The coil carries no DC current, so the gate and drain share one
    # mean voltage, and the solution moves both.
    if abs(op("drain") - op("gate")) > 1e-3:
        raise ValueError(f"the drain sits {(op('drain') - op('gate')) * 1e3:.2f} mV from the gate at DC")
    gate_axis, drain_axis, surface = run_surface(told, op("gate"), op("drain"), abs(ratio))
    amplitude, centre = pierce.large_signal_surface(gate_axis, drain_axis, surface, current, bare_gmcrit, ratio)
    if amplitude <= 0:
        raise ValueError(f"the model finds no oscillation at bank code {code}: gm - k gds below Gmcrit")

    # Solve with the drain held and gds in Gmcrit, for comparison
    held = surface[:, column(drain_axis, op("drain"))]
    held_amplitude = pierce.large_signal(gate_axis, held, current, gm_critical)[0]

    # Apply the Bessel ratio with n_eff
    bessel = pierce.amplitude_for_bias(current, gm_critical, effective, thermal)
    critical = pierce.icrit(gm_critical, effective, thermal)

    # Read gamma and the DAC's share from the drain noise
    print(f"model: drain noise at bank code {code} at {told['corner']}", file=sys.stderr)
    noise = core_noise.measure(told, code)
    quality = pierce.effective_quality(frequency, gm_critical, c1, c2, c3)

    # Give a DAC code's phase noise and FoMs from its own amplitude, drain noise and currents
    def code_figures(dac, amplitude, gamma, core, supply):
        code_noise = pierce.phase_noise(amplitude, OFFSET_HZ, frequency, quality, c1, c2, c3, gamma, kelvin)
        return {f"idd_code{dac}_ma": supply * 1e3, f"pn_1mhz_dbc_code{dac}": code_noise,
                f"fom_core_dbc_code{dac}": pierce.figure_of_merit(code_noise, frequency, OFFSET_HZ,
                                                                  told["vdd"] * core),
                f"fom_total_dbc_code{dac}": pierce.figure_of_merit(code_noise, frequency, OFFSET_HZ,
                                                                   told["vdd"] * supply)}

    # Run the transistors at the chosen code
    _, data = osc.transient(told, code, push=False)
    points = len(data["time"])
    limit = POINT_LIMIT * STEP / told["step"]
    if points > limit:
        raise spice_run.SimulationError(f"the transient took {points} time points, over the bench's {limit:.0f}")
    tran_frequency = waveform.frequency(data["time"], data["v(tank_g)"], *osc.FINAL)
    tran_amplitude, drift = settled_amplitude(data, *osc.FINAL, 1 / tran_frequency)

    # Read the transistors' drain ratio and mean gate voltage
    gate_mean, gate_phasor = phasor(data["time"], data["v(tank_g)"], *osc.FINAL, tran_frequency)
    drain_phasor = phasor(data["time"], data["v(tank_d)"], *osc.FINAL, tran_frequency)[1]
    tran_ratio = -drain_phasor / gate_phasor

    # Take the core's power from the DAC current into M1 at the operating point, and the running power from the
    # transient's mean supply current over the settled window, buffer included
    core_power = told["vdd"] * current
    total_power = -told["vdd"] * waveform.mean(data["time"], data["i(vsupply)"], *osc.FINAL)
    nominal = code_figures(NOMINAL_DAC, amplitude, noise["gamma_eq"], current, total_power / told["vdd"])

    found["bank_code"] = code
    found["f0_model_mhz"] = frequency / 1e6
    found["f0_tran_mhz"] = tran_frequency / 1e6
    found["gmcrit_ms"] = gm_critical * 1e3
    found["gm_ms"] = gm * 1e3
    found["gm_over_gmcrit"] = gm / gm_critical
    found["gmcrit_wo_gds_ms"] = bare_gmcrit * 1e3
    found["f0_wo_gds_mhz"] = bare_frequency / 1e6
    found["drain_ratio"] = abs(ratio)
    found["drain_phase_deg"] = math.degrees(cmath.phase(ratio))
    found["drain_ratio_tran"] = abs(tran_ratio)
    found["drain_phase_tran_deg"] = math.degrees(cmath.phase(tran_ratio))
    found["gm_curve_ms"] = float(pierce.transfer_curve(gate_axis, held).derivative()(op("gate"))) * 1e3
    found["id_ua"] = current * 1e6
    found["icrit_ua"] = critical * 1e6
    found["ib_over_icrit"] = current / critical
    found["chi"] = pierce.chi(amplitude / (effective * thermal))
    found["n_eff"] = effective
    found["n0"] = slope_floor(gate_axis, held, thermal, current)
    found["ut_mv"] = thermal * 1e3
    found["gds_us"] = gds * 1e6
    found["vgs_mv"] = op("gate") * 1e3
    found["gate_centre_shift_mv"] = (centre - op("gate")) * 1e3
    found["gate_centre_shift_tran_mv"] = (gate_mean - op("gate")) * 1e3
    found["c1_ff"], found["c2_ff"], found["c3_ff"] = c1 * 1e15, c2 * 1e15, c3 * 1e15
    found["g1_us"], found["g2_us"], found["g3_us"] = (at(table, name, frequency) * 1e6 for name in ("tank_g1", "tank_g2", "tank_g3"))
    found["q_eff"] = quality
    found["gamma_eq"] = noise["gamma_eq"]
    found["gamma_core"] = noise["gamma_core"]
    found["amp_model_mv"] = amplitude * 1e3
    found["amp_bessel_mv"] = bessel * 1e3
    found["amp_bessel_n0_mv"] = pierce.amplitude_for_bias(current, gm_critical, found["n0"], thermal) * 1e3
    found["amp_held_drain_mv"] = held_amplitude * 1e3
    found["amp_tran_mv"] = tran_amplitude * 1e3
    found["amp_tran_drift_pct"] = drift
    found["amp_error_pct"], found["amp_error_signed_pct"] = agreement(amplitude, tran_amplitude)
    found["amp_bessel_error_signed_pct"] = agreement(bessel, tran_amplitude)[1]
    found["amp_held_drain_error_signed_pct"] = agreement(held_amplitude, tran_amplitude)[1]
    found["dac_noise_db"] = noise["dac_share_db"]
    found["pn_1mhz_dbc"] = nominal[f"pn_1mhz_dbc_code{NOMINAL_DAC}"]
    found["power_core_mw"] = core_power * 1e3
    found["power_total_mw"] = total_power * 1e3
    found["fom_core_dbc"] = nominal[f"fom_core_dbc_code{NOMINAL_DAC}"]
    found["fom_total_dbc"] = nominal[f"fom_total_dbc_code{NOMINAL_DAC}"]
    for number, (other_frequency, other_gm) in solved.items():
        found[f"f_model_code{number}_mhz"] = other_frequency / 1e6
        found[f"gmcrit_code{number}_ms"] = other_gm * 1e3

    # Model the amplitude per DAC code, each at its own operating point at the chosen bank code
    currents = run_dac_codes(told, top_files, code)
    for dac in PLOT_CODES:
        bias = spice_run.need(currents, f"op_id_dac{dac}", "model_dac")
        found[f"ib_code{dac}_ua"] = bias * 1e6
        found[f"amp_model_code{dac}_mv"] = pierce.large_signal_surface(gate_axis, drain_axis, surface, bias,
                                                                       bare_gmcrit, ratio)[0] * 1e3

    # Run the transistors at further DAC codes when asked
    found.update(nominal)
    for dac in sweep_codes():
        _, other = osc.transient(told, code, push=False, dac_code=dac)
        other_frequency = waveform.frequency(other["time"], other["v(tank_g)"], *osc.FINAL)
        found[f"amp_tran_code{dac}_mv"] = settled_amplitude(other, *osc.FINAL, 1 / other_frequency)[0] * 1e3
        print(f"model: drain noise at DAC code {dac} at {told['corner']}", file=sys.stderr)
        other_noise = core_noise.measure(told, code, dac)
        other_amplitude = found[f"amp_model_code{dac}_mv"] * 1e-3
        if not other_amplitude > 0:
            raise ValueError(f"the model finds no oscillation at DAC code {dac}")
        found.update(code_figures(dac, other_amplitude, other_noise["gamma_eq"],
                                  spice_run.need(currents, f"op_id_dac{dac}", "model_dac"),
                                  -waveform.mean(other["time"], other["i(vsupply)"], *osc.FINAL)))

    found["step_ps"] = told["step"] * 1e12
    found["time_points"] = points
    spice_run.report(found)


if __name__ == "__main__":
    try:
        main()
    except (spice_run.SimulationError, waveform.MeasureError, netlist.NetlistError, ValueError) as error:
        print(f"model: failed: {error}", file=sys.stderr)
        sys.exit(1)
