Drawn oscillator core, small-signal frequency at the nominal codes
.include benches/parts.spice

* supplies
vsupply vdd 0 {vdd}
vbench bench_vdd 0 {vdd}

* core, coil, reference, and the LO buffer's input as the buffer bench measures it at tt
xdut tank_g tank_d iref bias_en osc_en dac3 dac2 dac1 dac0 bank2 bank1 bank0 vdd 0 osc_core
xcoil tank_g tank_d coil
xsource iref bench_vdd 0 iref_source
cbuffer tank_d 0 33f
rbuffer tank_d buffer_dc 7.3k
cblock buffer_dc 0 1n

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

* test currents for the tank's two-port
itest_g 0 tank_g dc 0 ac 1
itest_d 0 tank_d dc 0 ac 0

* KLU factors the extracted RC network several times faster than Sparse, in each AC point too
.option klu

.control
op
let supply = v(vdd)
set supply_volts = "$&supply"
set best_error = 1e30

* find each code's small-signal oscillation, where det(Y) of the tank without M1's gm vanishes
foreach code 0 1 2 3 4 5 6 7
  let level2 = floor($code / 4) * $supply_volts
  let level1 = (floor($code / 2) - 2 * floor($code / 4)) * $supply_volts
  let level0 = ($code - 2 * floor($code / 2)) * $supply_volts
  alter vbank2 dc = $&level2
  alter vbank1 dc = $&level1
  alter vbank0 dc = $&level0
  alter itest_g acmag = 1
  alter itest_d acmag = 0
  ac lin 161 2.0g 2.8g
  set gate_plot = $curplot
  alter itest_g acmag = 0
  alter itest_d acmag = 1
  ac lin 161 2.0g 2.8g
  let z11 = {$gate_plot}.v(tank_g)
  let z21 = {$gate_plot}.v(tank_d)
  let zdet = z11 * v(tank_d) - v(tank_g) * z21
  let y11 = v(tank_d) / zdet
  let y12 = -v(tank_g) / zdet
  let y22 = z11 / zdet
  let needed_im = imag((y11 * y22 - y12 * y12) / y12)
  meas ac f_crit when needed_im=0 cross=1
  let f_mhz = f_crit / 1e6
  echo "f_crit_mhz_code$code = $&f_mhz"
  let error = abs(f_crit - 2.4e9)
  if error < $best_error
    set best_error = "$&error"
    set best_code = $code
    set best_f = "$&f_crit"
  end
end

let bank_code = $best_code
let f_crit_mhz = $best_f / 1e6
let f_crit_error_pct = abs($best_f / 2.4e9 - 1) * 100
print bank_code f_crit_mhz f_crit_error_pct
rusage everything
.endc
.end
