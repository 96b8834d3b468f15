#!/usr/bin/env python3
# Pierce core operating point and critical transconductance

import sys
from pathlib import Path

import core_design
import netlist
import spice_run
import two_port

ROOT = Path(__file__).resolve().parent.parent
TOP_FILES = [ROOT / "spice/pavpierce.spice"]
OPTIONAL_TOP_FILES = [ROOT / "spice/osc_core.spice"]

# M1 is found by its nets, since an extracted netlist renames it and splits it into fingers.
BENCH_NETS = ["tank_g", "tank_d", "iref", "bias_en", "osc_en", "dac3", "dac2", "dac1", "dac0",
              "bank2", "bank1", "bank0", "lo", "vdd", "0"]

# the oscillator with its coil, reference and load, as the benches of the assembled core run it
CIRCUIT = """.include {header}
.include {netlist}
{includes}
.include {root}/benches/parts.spice

* supplies
vsupply vdd 0 {vdd}
vbench bench_vdd 0 {vdd}

* oscillator, coil, reference and load
xdut tank_g tank_d iref bias_en osc_en dac3 dac2 dac1 dac0 bank2 bank1 bank0 lo vdd 0 pavpierce
xcoil tank_g tank_d coil
xsource iref bench_vdd 0 iref_source
cload lo 0 100f"""

DECK = """* core operating point at {corner}
{circuit}

* pins, running at the nominal code 8
rbias_en vdd bias_en 1k
rosc_en vdd osc_en 1k
rdac3 vdd dac3 1k
rdac2 dac2 0 1k
rdac1 dac1 0 1k
rdac0 dac0 0 1k
vbank2 bank2_drive 0 dc 0
vbank1 bank1_drive 0 dc 0
vbank0 bank0_drive 0 dc 0
rbank2 bank2_drive bank2 1k
rbank1 bank1_drive bank1 1k
rbank0 bank0_drive bank0 1k

{test_currents}

* die temperature as a node
btemp temp_c 0 v=temper
rtemp temp_c 0 1meg

* KLU factors the extracted RC network several times faster than Sparse, in each AC point too
.option klu

.control
op
let supply = v(vdd)
set supply_volts = "$&supply"
set best_error = 1e30

* Find each code's small-signal oscillation: Y of the tank with M1's gm taken out, and the real gm that makes det(Y) = 0.
foreach code 0 1 2 3 4 5 6 7
  let level2 = floor($code / 4) * $supply_volts
  let level1 = (floor($code / 2) - 2 * floor($code / 4)) * $supply_volts
  let level0 = ($code - 2 * floor($code / 2)) * $supply_volts
  alter vbank2 dc = $&level2
  alter vbank1 dc = $&level1
  alter vbank0 dc = $&level0
  op
  let drain_current = {ids}
  let gm_dc = {gm}
  let gds = {gds}
  let unity = ({fug}) / {fingers}
  let gate = v(tank_g)
  let celsius = v(temp_c)
  let squares = {squares}
  set op_values = ( "$&drain_current" "$&gm_dc" "$&gds" "$&unity" "$&gate" "$&celsius" "$&squares" )

{admittance}
  let needed = (y11 * y22 - y12 * y12) / y12
  let needed_im = imag(needed)
  let needed_re = real(needed)
  let gm_ac = real(y21 - y12)
  meas ac f_crit when needed_im=0 cross=1
  meas ac gm_crit find needed_re at=f_crit
  meas ac gm_signal find gm_ac at=f_crit

  * Take the bench's coil out of Y to leave the tank's capacitances and losses at each node.
  let omega = 2 * pi * frequency
  let coil = 1 / ({coil_ohms} + j(omega * {coil_h}))
  let shunt_g = y11 - coil + y12 + coil
  let shunt_d = y22 - coil + y12 + coil
  let across = -(y12 + coil)
  let c1_vector = imag(shunt_g) / omega
  let c2_vector = imag(shunt_d) / omega
  let c3_vector = imag(across) / omega
  let g1_vector = real(shunt_g)
  let g2_vector = real(shunt_d)
  let g3_vector = real(across)
  meas ac c1_value find c1_vector at=f_crit
  meas ac c2_value find c2_vector at=f_crit
  meas ac c3_value find c3_vector at=f_crit
  meas ac g1_value find g1_vector at=f_crit
  meas ac g2_value find g2_vector at=f_crit
  meas ac g3_value find g3_vector at=f_crit

  let f_mhz = f_crit / 1e6
  let g_ms = gm_crit * 1e3
  echo "f_crit_mhz_code$code = $&f_mhz"
  echo "gmcrit_ms_code$code = $&g_ms"
  let error = abs(f_crit - 2.4e9)
  if error < $best_error
    set best_error = "$&error"
    set best = ( $code "$&f_crit" "$&gm_crit" "$&gm_signal" $op_values )
    set best_tank = ( "$&c1_value" "$&c2_value" "$&c3_value" "$&g1_value" "$&g2_value" "$&g3_value" )
  end
end

* Report the code nearest 2.40 GHz.
let bank_code = $best[1]
let f_crit_mhz = $best[2] / 1e6
let gmcrit_ms = $best[3] * 1e3
let gm_ms = $best[4] * 1e3
let gm_over_gmcrit = $best[4] / $best[3]
let id_ua = $best[5] * 1e6
let gm_dc_ms = $best[6] * 1e3
let gm_id = $best[6] / $best[5]
let ut_mv = 1e3 * 1.380649e-23 * ($best[10] + 273.15) / 1.602176634e-19
let n_eff = $best[5] / ($best[6] * ut_mv / 1e3)
let gds_us = $best[7] * 1e6
let ft_ghz = $best[8] / 1e9
let vgs_mv = $best[9] * 1e3

* Take the inversion coefficient with the sEKV specific current of sg13_lv at 27 C, 708 nA per square.
let inversion = $best[5] / (708e-9 * $best[11])
let c1_ff = $best_tank[1] * 1e15
let c2_ff = $best_tank[2] * 1e15
let c3_ff = $best_tank[3] * 1e15
let g1_us = $best_tank[4] * 1e6
let g2_us = $best_tank[5] * 1e6
let g3_us = $best_tank[6] * 1e6
let c_imbalance_pct = 100 * abs(c1_ff - c2_ff) / c2_ff
let c_offset_pct = 100 * (c1_ff - c2_ff) / c2_ff
print c1_ff c2_ff c3_ff g1_us g2_us g3_us c_imbalance_pct c_offset_pct
print bank_code f_crit_mhz gmcrit_ms gm_ms gm_over_gmcrit id_ua gm_dc_ms gm_id ut_mv n_eff gds_us ft_ghz vgs_mv inversion
.endc
.end
"""


def core_fingers(netlist_files):
    """ngspice paths of M1's fingers: every sg13_lv_nmos whose gate is tank_g and channel runs from tank_d to vss."""
    subcircuits = netlist.read_subcircuits(netlist_files)
    found = netlist.find_devices(subcircuits, "pavpierce", "xdut", BENCH_NETS, "sg13_lv_nmos", "tank_g", ["tank_d", "0"])
    if not found:
        raise netlist.NetlistError("no sg13_lv_nmos between tank_g, tank_d and vss was found")
    return found


def circuit(told, top_files):
    return CIRCUIT.format(header=told["header"], netlist=told["netlist"], root=ROOT, vdd=told["vdd"],
                          includes="\n".join(f".include {path}" for path in top_files))


def deck(told, fingers):
    def total(parameter):
        return " + ".join(f"@n.{path}.nsg13_lv_nmos[{parameter}]" for path in fingers)
    squares = " + ".join(f"@n.{path}.nsg13_lv_nmos[w] / @n.{path}.nsg13_lv_nmos[l]" for path in fingers)
    return DECK.format(corner=told["corner"], circuit=circuit(told, told["top_files"]),
                       test_currents=two_port.TEST_CURRENTS, admittance=two_port.admittance("  "),
                       coil_ohms=two_port.COIL_OHMS, coil_h=two_port.COIL_H, ids=total("ids"), gm=total("gm"),
                       gds=total("gds"), fug=total("fug"), fingers=len(fingers), squares=squares)


def main():
    told = spice_run.signoff_environment(("HEADER", "NETLIST", "DIR", "CORNER", "VDD"))
    scale = spice_run.wire_scale(told)
    told["top_files"] = [path for path in OPTIONAL_TOP_FILES if path.is_file()] + TOP_FILES
    fingers = core_fingers([told["netlist"], *told["top_files"]])
    folder = Path(told["dir"])
    path = folder / "core_op.sp"
    path.write_text(deck(told, fingers))
    print(f"core_op: {len(fingers)} fingers of M1 at {told['corner']}", file=sys.stderr)
    values = spice_run.read_values(spice_run.run_klu_first(path, folder / "core_op.log"))
    found = {name: spice_run.need(values, name, "core_op") for name in (
        "c1_ff", "c2_ff", "c3_ff", "g1_us", "g2_us", "g3_us", "c_imbalance_pct", "c_offset_pct", "bank_code",
        "f_crit_mhz", "gmcrit_ms", "gm_ms", "gm_over_gmcrit", "id_ua", "gm_dc_ms", "gm_id", "ut_mv", "n_eff",
        "gds_us", "ft_ghz", "vgs_mv", "inversion")}
    found |= {name: value for name, value in values.items() if name.startswith(("f_crit_mhz_code", "gmcrit_ms_code"))}
    found |= core_design.design(values)
    found["f_crit_error_pct"] = abs(found["f_crit_mhz"] - 2400.0) / 24.0
    found["fingers"] = len(fingers)
    found["wire_scale"] = scale
    spice_run.report(found)


if __name__ == "__main__":
    try:
        main()
    except (spice_run.SimulationError, netlist.NetlistError, ValueError) as error:
        print(f"core_op: failed: {error}", file=sys.stderr)
        sys.exit(1)
