Pierce core alone at its nominal current
.include benches/parts.spice

* the DAC's nominal current into the drain, the gate biased through the coil
vdd vdd 0 {vdd}
ibias vdd tank_d dc 1.02m
xcoil tank_g tank_d coil
xcore tank_g tank_d 0 pierce_core
.nodeset v(tank_d)=0.5 v(tank_g)=0.5

* test currents for the two-port
itest_g 0 tank_g dc 0 ac 1
itest_d 0 tank_d dc 0 ac 0

.control
op
let gate_mv = v(tank_g) * 1e3
set vgs_mv = "$&gate_mv"

* take Y of the core with the coil, from both drives
ac lin 3 2.3g 2.5g
set gate_plot = $curplot
alter itest_g acmag = 0
alter itest_d acmag = 1
ac lin 3 2.3g 2.5g
let z11 = {$gate_plot}.v(tank_g)
let z21 = {$gate_plot}.v(tank_d)
let z12 = v(tank_g)
let z22 = v(tank_d)
let zdet = z11 * z22 - z12 * z21
let y12 = -z12 / zdet
let y21 = -z21 / zdet

* every element but M1 is reciprocal, so Y21 - Y12 is M1's transconductance
let gm_vector = real(y21 - y12) * 1e3
let gm_ms = gm_vector[1]
echo "vgs_mv = $vgs_mv"
print gm_ms
rusage everything
.endc
.end
