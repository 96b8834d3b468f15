#!/usr/bin/env python3
# Bias DAC power-up, regulation loop and hand-over to the core

import sys
from pathlib import Path

import loop_gain
import netlist
import spice_run
import waveform

ROOT = Path(__file__).resolve().parent.parent
DAC_NETS = ["iref", "bias_en", "osc_en", "dac3", "dac2", "dac1", "dac0", "out", "vdd", "0"]
BIAS_EN_S = 50.05e-9
SETTLED = (1.40e-6, 1.49e-6)
LOOP_BAND_V = 5e-3
LOOP_NAMES = ["z11_re", "z11_im", "z12_re", "z12_im", "z21_re", "z21_im", "z22_re", "z22_im"]

CIRCUIT = """.include {header}
.include {netlist}
.include {root}/benches/parts.spice

* power the DAC, and its reference source apart
vdd vdd 0 {supply}
vbench bench_vdd 0 {supply}
xsource iref bench_vdd 0 iref_source

* load the DAC with the core through the coil
xdac iref bias_en osc_en dac3 dac2 dac1 dac0 out vdd 0 bias_dac
vcore out tank_d 0
xcoil tank_g tank_d coil
xcore tank_g tank_d 0 pierce_core

* code 8 through 1 kohm
vdac3 dac3_drive 0 {vdd}
rdac3 dac3_drive dac3 1k
vdac2 dac2_drive 0 0
rdac2 dac2_drive dac2 1k
vdac1 dac1_drive 0 0
rdac1 dac1_drive dac1 1k
vdac0 dac0_drive 0 0
rdac0 dac0_drive dac0 1k"""

DECK = """* bias_dac power-up and hand-over to the core at {corner}
{circuit}

* drive bias_en at 50 ns and osc_en at 1.5 us through 1 kohm
vbias bias_en_drive 0 pulse(0 {vdd} 50n 100p 100p 10u 20u)
rbias bias_en_drive bias_en 1k
vosc osc_en_drive 0 pulse(0 {vdd} 1.5u 100p 100p 10u 20u)
rosc osc_en_drive osc_en 1k

* The supplies ramp up from 0 V in the first 10 ns, because the powered-down operating point of the drawn DAC,
* whose nodes are held by leakage alone, failed with either solver at one corner or another from run to run.
.option itl1=500 itl6=200

.control
save i(vcore) v(vdd) v(xdac.x) v(xdac.xr) v(iref) v(xsource.ref) {dummy_saves}
tran 0.5n 1.6u
echo "bias: transient done"

* check the iref pin while powered down, 30 to 39 ns after the supplies' ramp
meas tran iref_off avg v(iref) from=40n to=49n
meas tran vdd_off avg v(vdd) from=40n to=49n
let iref_off_mv = iref_off * 1000
let iref_headroom_mv = (vdd_off - iref_off) * 1000
print iref_off_mv iref_headroom_mv

* time the settling of the dummy current, which the core takes over
let dummy = {dummy}
meas tran dummy_final avg dummy from=1.40u to=1.49u
let deviation = abs(dummy / dummy_final - 1) * (time lt 1.49u)
meas tran settled when deviation = 0.01 cross=last
let t_settle_ns = (settled - 50.05n) * 1e9
print t_settle_ns

* The core current is averaged over 20 ns, from 10 ns after the move, across the start of oscillation.
meas tran core_after avg i(vcore) from=1.51u to=1.53u
let ib_step_pct = 100 * (core_after / dummy_final - 1)
print ib_step_pct

* the loop's inputs and the pin against the source's reference device, for the bench's own measurement
set wr_singlescale
set wr_vecnames
let loop_error = v(xdac.x) - v(xdac.xr)
let pin_offset = v(iref) - v(xsource.ref)
wrdata {folder}/bias_tran.txt loop_error pin_offset
rusage everything
.endc
.end
"""

LOOP_DECK = """* bias_dac regulation loop at {corner}
{circuit}

* enables held
vbias bias_en_drive 0 {vdd}
rbias bias_en_drive bias_en 1k
vosc osc_en_drive 0 {vdd}
rosc osc_en_drive osc_en 1k

* Test currents at both ends of the cascode gate switches Mgo (running) and Mgd (osc_en low). Each switch
* carries no DC current, so the two-port across it opens the loop at a DC-transparent point.
itest_gco 0 xdac.gco dc 0 ac 0
itest_gcd 0 xdac.gcd dc 0 ac 0
itest_vcas 0 xdac.vcas dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
foreach number 1 2
  if $number = 1
    alter vosc dc = {vdd}
    set state = run
    set gate = gco
  else
    alter vosc dc = 0
    set state = idle
    set gate = gcd
  end
  op
  echo "bias: loop of the $state state"
  alter itest_{{$gate}} acmag = 1
  alter itest_vcas acmag = 0
  ac dec 20 1k 10g
  set gate_plot = $curplot
  alter itest_{{$gate}} acmag = 0
  alter itest_vcas acmag = 1
  ac dec 20 1k 10g
  alter itest_vcas acmag = 0
  let z11 = {{$gate_plot}}.v(xdac.{{$gate}})
  let z21 = {{$gate_plot}}.v(xdac.vcas)
  let z12 = v(xdac.{{$gate}})
  let z22 = v(xdac.vcas)
  let z11_re = real(z11)
  let z11_im = imag(z11)
  let z12_re = real(z12)
  let z12_im = imag(z12)
  let z21_re = real(z21)
  let z21_im = imag(z21)
  let z22_re = real(z22)
  let z22_im = imag(z22)
  wrdata {folder}/bias_loop_{{$state}}.txt z11_re z11_im z12_re z12_im z21_re z21_im z22_re z22_im
end
rusage everything
.endc
.end
"""


def dummy_fingers(files):
    """ngspice paths of the dummy load's fingers: every sg13_lv_nmos of the DAC that is a diode on its net dd."""
    found = netlist.find_devices(netlist.read_subcircuits(files), "bias_dac", "xdac", DAC_NETS, "sg13_lv_nmos",
                                 "xdac.dd", ["xdac.dd", "0"])
    if not found:
        raise netlist.NetlistError("no diode-connected sg13_lv_nmos on the DAC's net dd was found")
    return found


def transient_figures(path):
    """Loop start-up, final loop error and pin offset from the transient's table."""
    table = spice_run.read_table(path, ["loop_error", "pin_offset"])
    time, error = table["time"], table["loop_error"]
    final = waveform.mean(time, error, *SETTLED)
    started = waveform.settling_time(time, error, final, LOOP_BAND_V, SETTLED[1])
    return {
        "t_loop_ns": (started - BIAS_EN_S) * 1e9,
        "loop_error_mv": final * 1e3,
        "iref_offset_mv": waveform.mean(time, table["pin_offset"], *SETTLED) * 1e3,
    }


def loop_figures(folder):
    """Unity-gain frequency and phase margin of the loop in both states, and the lower margin."""
    found = {}
    for state in ("run", "idle"):
        table = spice_run.read_table(Path(folder) / f"bias_loop_{state}.txt", LOOP_NAMES, scale="frequency")
        z = [table[f"{name}_re"] + 1j * table[f"{name}_im"] for name in ("z11", "z12", "z21", "z22")]
        crossing, margin = loop_gain.phase_margin(table["frequency"], loop_gain.return_ratio(*z))
        found[f"loop_ugf_{state}_mhz"] = crossing / 1e6
        found[f"loop_pm_{state}_deg"] = margin
    found["loop_pm_deg"] = min(found["loop_pm_run_deg"], found["loop_pm_idle_deg"])
    return found


def main():
    told = spice_run.signoff_environment(("HEADER", "NETLIST", "DIR", "CORNER", "VDD"))
    fingers = dummy_fingers([told["netlist"]])
    probes = [f"@n.{path}.nsg13_lv_nmos[ids]" for path in fingers]
    folder = Path(told["dir"])

    def circuit(supply):
        return CIRCUIT.format(header=told["header"], netlist=told["netlist"], root=ROOT, vdd=told["vdd"], supply=supply)

    # run the power-up and hand-over
    path = folder / "bias.sp"
    path.write_text(DECK.format(corner=told["corner"], circuit=circuit(f"pwl(0 0 10n {told['vdd']})"), vdd=told["vdd"],
                                folder=folder, dummy_saves=" ".join(probes), dummy=" + ".join(probes)))
    values = spice_run.read_values(spice_run.run(path, folder / "bias.log"))
    found = {name: spice_run.need(values, name, "bias") for name in (
        "iref_off_mv", "iref_headroom_mv", "t_settle_ns", "ib_step_pct")}
    found.update(transient_figures(folder / "bias_tran.txt"))

    # open the regulation loop in both states
    path = folder / "bias_loop.sp"
    path.write_text(LOOP_DECK.format(corner=told["corner"], circuit=circuit(told["vdd"]), vdd=told["vdd"], folder=folder))
    spice_run.run(path, folder / "bias_loop.log")
    found.update(loop_figures(folder))
    found["dummy_fingers"] = len(fingers)
    spice_run.report(found)


if __name__ == "__main__":
    try:
        main()
    except (spice_run.SimulationError, netlist.NetlistError, waveform.MeasureError, loop_gain.LoopError,
            ValueError) as error:
        print(f"bias: failed: {error}", file=sys.stderr)
        sys.exit(1)
