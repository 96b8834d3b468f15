#!/usr/bin/env python3
# Pierce core drain noise with and without the DAC and buffer

import sys
from pathlib import Path

import core_op
import netlist
import spice_run

ROOT = Path(__file__).resolve().parent.parent

DECK = """* core drain noise at {corner}
.include {header}
.include {netlist}
{includes}
.include {root}/benches/parts.spice

* supplies
vsupply vdd 0 dc {vdd} ac 0
vbench bench_vdd 0 {vdd}

* Both tank nodes are AC-grounded and the drain's noise current is read across a noiseless 1 ohm.
* A 1 H DC path stands for the coil, whose own loss noise is the tank's share, not the transistor's.
xdut tank_g tank_d iref bias_en osc_en dac3 dac2 dac1 dac0 bank2 bank1 bank0 lo vdd 0 pavpierce
lpath tank_g tank_d 1
cshort_g tank_g 0 1
csense tank_d sense 1
rsense sense 0 1 noisy=0
xsource iref bench_vdd 0 iref_source
cload lo 0 100f

* pins, running at DAC code {dac_code} and bank code {bank_code}
rbias_en vdd bias_en 1k
rosc_en vdd osc_en 1k
{dac_pins}
{bank_pins}

* the core alone, fed by a noiseless current set to the same drain current
xalone alone_g alone_d 0 pierce_core
ialone bench_vdd alone_d dc 1m
lalone alone_g alone_d 1
cshort_alone alone_g 0 1
csense_alone alone_d sense_alone 1
rsense_alone sense_alone 0 1 noisy=0

* die temperature as a node
btemp temp_c 0 v=temper
rtemp temp_c 0 1meg

.control
op
let drain_current = {ids}
set current = "$&drain_current"
alter ialone dc = $current
op
let drain_current = {ids}
let gm = {gm}
let gm_alone = {gm_alone}
let current_alone = {ids_alone}
let four_kt = 4 * 1.380649e-23 * (v(temp_c) + 273.15)
set op_values = ( "$&drain_current" "$&gm" "$&gm_alone" "$&current_alone" "$&four_kt" )

* Read the middle point of each three-point spectrum, at 2.40 GHz, since meas does not read a noise plot.
noise v(sense) vsupply lin 3 2.39g 2.41g
setplot previous
let full_density = onoise_spectrum[1]
set full = "$&full_density"
noise v(sense_alone) vsupply lin 3 2.39g 2.41g
setplot previous
let alone_density = onoise_spectrum[1]

let id_ua = $op_values[1] * 1e6
let id_alone_ua = $op_values[4] * 1e6
let gm_ms = $op_values[2] * 1e3
let noise_full = $full * $full
let noise_alone = alone_density * alone_density
let gamma_core = noise_alone / ($op_values[5] * $op_values[3])
let gamma_eq = noise_full / ($op_values[5] * $op_values[2])
let dac_share_db = 10 * log10((1 + gamma_eq) / (1 + gamma_core))
let noise_ratio_db = 10 * log10(noise_full / noise_alone)
let noise_full_a2 = noise_full
let noise_alone_a2 = noise_alone
print id_ua id_alone_ua gm_ms noise_full_a2 noise_alone_a2 gamma_core gamma_eq dac_share_db noise_ratio_db
.endc
.end
"""


def measure(told, bank_code=3, dac_code=8):
    """{name: value} of the drain noise run at the corner of told, at the DAC code and the bank code."""
    top_files = [path for path in core_op.OPTIONAL_TOP_FILES if path.is_file()] + core_op.TOP_FILES
    files = [told["netlist"], *top_files]
    fingers = core_op.core_fingers(files)
    alone = netlist.find_devices(netlist.read_subcircuits(files), "pierce_core", "xalone", ["alone_g", "alone_d", "0"],
                                 "sg13_lv_nmos", "alone_g", ["alone_d", "0"])
    if len(alone) != len(fingers):
        raise netlist.NetlistError(f"the core alone has {len(alone)} fingers, the oscillator's core {len(fingers)}")
    if bank_code not in range(8):
        raise ValueError(f"bank code {bank_code} is not a 3-bit code")
    if dac_code not in range(16):
        raise ValueError(f"DAC code {dac_code} is not a 4-bit code")

    def total(paths, parameter):
        return " + ".join(f"@n.{path}.nsg13_lv_nmos[{parameter}]" for path in paths)

    bank_pins = "\n".join(f"rbank{bit} {'vdd' if (bank_code >> bit) & 1 else '0'} bank{bit} 1k" for bit in (2, 1, 0))
    dac_pins = "\n".join(f"rdac{bit} {'vdd' if (dac_code >> bit) & 1 else '0'} dac{bit} 1k" for bit in (3, 2, 1, 0))
    folder = Path(told["dir"])
    path = folder / "core_noise.sp"
    path.write_text(DECK.format(corner=told["corner"], header=told["header"], netlist=told["netlist"],
                                includes="\n".join(f".include {name}" for name in top_files), root=ROOT, vdd=told["vdd"],
                                bank_code=bank_code, bank_pins=bank_pins, dac_code=dac_code, dac_pins=dac_pins,
                                ids=total(fingers, "ids"), gm=total(fingers, "gm"), gm_alone=total(alone, "gm"),
                                ids_alone=total(alone, "ids")))
    values = spice_run.read_values(spice_run.run(path, folder / "core_noise.log"))
    return {name: spice_run.need(values, name, "core_noise") for name in (
        "id_ua", "id_alone_ua", "gm_ms", "noise_full_a2", "noise_alone_a2", "gamma_core", "gamma_eq", "dac_share_db",
        "noise_ratio_db")}


def main():
    told = spice_run.signoff_environment(("HEADER", "NETLIST", "DIR", "CORNER", "VDD"))
    found = measure(told)
    spice_run.report(found)


if __name__ == "__main__":
    try:
        main()
    except (spice_run.SimulationError, netlist.NetlistError, ValueError) as error:
        print(f"core_noise: failed: {error}", file=sys.stderr)
        sys.exit(1)
