#!/usr/bin/env python3
# Bias DAC power-up and hand-over to the core

import sys
from pathlib import Path

import netlist
import spice_run

ROOT = Path(__file__).resolve().parent.parent
DAC_NETS = ["iref", "bias_en", "osc_en", "dac3", "dac2", "dac1", "dac0", "out", "vdd", "0"]

DECK = """* bias_dac power-up and hand-over to the core at {corner}
.include {header}
.include {netlist}
.include {root}/benches/parts.spice

* power the DAC and its reference sink
vdd vdd 0 {vdd}
xsink iref vdd 0 iref_sink

* drive bias_en at 50 ns, osc_en at 1.5 us and code 8 through 1 kohm
vbias bias_en_drive 0 pulse(0 {vdd} 50n 100p 100p 10u 20u)
rbias bias_en_drive bias_en 1k
vosc osc_en_drive 0 pulse(0 {vdd} 1.5u 100p 100p 10u 20u)
rosc osc_en_drive osc_en 1k
vdac3 dac3_drive 0 {vdd}
rdac3 dac3_drive dac3 1k
vdac2 dac2_drive 0 0
rdac2 dac2_drive dac2 1k
vdac1 dac1_drive 0 0
rdac1 dac1_drive dac1 1k
vdac0 dac0_drive 0 0
rdac0 dac0_drive dac0 1k

* load the DAC with the core through the coil
xdac iref bias_en osc_en dac3 dac2 dac1 dac0 out vdd 0 bias_dac
vcore out tank_d 0
xcoil tank_g tank_d coil
xcore tank_g tank_d 0 pierce_core

* The powered-down operating point of the drawn DAC needs more iterations at ff_cold, where its floating nodes
* defeat the default gmin and source stepping.
.option gmin=1e-15 itl1=500 itl6=200
.option klu

.control
* check the iref pin while powered down
op
let iref_off_mv = v(iref) * 1000
let iref_headroom_mv = (v(vdd) - v(iref)) * 1000
print iref_off_mv iref_headroom_mv

save i(vcore) {dummy_saves}
tran 0.5n 1.6u
echo "bias: transient done"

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


def main():
    told = spice_run.signoff_environment(("HEADER", "NETLIST", "DIR", "CORNER", "VDD"))
    fingers = dummy_fingers([told["netlist"]])
    probes = [f"@n.{path}.nsg13_lv_nmos[ids]" for path in fingers]
    folder = Path(told["dir"])
    path = folder / "bias.sp"
    path.write_text(DECK.format(corner=told["corner"], header=told["header"], netlist=told["netlist"], root=ROOT,
                                vdd=told["vdd"], dummy_saves=" ".join(probes), dummy=" + ".join(probes)))
    values = spice_run.read_values(spice_run.run(path, folder / "bias.log"))
    found = {name: spice_run.need(values, name, "bias") for name in (
        "iref_off_mv", "iref_headroom_mv", "t_settle_ns", "ib_step_pct")}
    found["dummy_fingers"] = len(fingers)
    spice_run.report(found)


if __name__ == "__main__":
    try:
        main()
    except (spice_run.SimulationError, netlist.NetlistError, ValueError) as error:
        print(f"bias: failed: {error}", file=sys.stderr)
        sys.exit(1)
