* Cap bank capacitance, Q and frequency steps
.include spice/osc_core.spice
.include spice/pavpierce.spice
.include benches/parts.spice

* power each bank from its own supply
* The fixed supplies are written as expressions, because signoff refuses a bare number there.
vsupply vdd 0 {vdd}
vsupply_common vdd_common 0 {vdd}
vsupply_low vdd_low 0 {1.08 + 0}
vsupply_high vdd_high 0 {1.32 + 0}

* drive the code at each supply level, from code 0; the control section alters the levels
vcode2 code2 0 dc 0
vcode1 code1 0 dc 0
vcode0 code0 0 dc 0
vcode2_low code2_low 0 dc 0
vcode1_low code1_low 0 dc 0
vcode0_low code0_low 0 dc 0
vcode2_high code2_high 0 dc 0
vcode1_high code1_high 0 dc 0
vcode0_high code0_high 0 dc 0

* bias the tank ports and drive them at 2.4 GHz
vbias bias 0 0.5
vdrive_p drive_p 0 dc 0 ac 0.5
vdrive_n drive_n 0 dc 0 ac 0.5 180

* drive the main bank differentially
lchoke_g bias port_g 1m
lchoke_d bias port_d 1m
rsource_g drive_p coupled_g 50
rsource_d drive_n coupled_d 50
ccouple_g coupled_g port_g 100p
ccouple_d coupled_d port_d 100p
vmeas_g port_g tank_g 0
vmeas_d port_d tank_d 0
rpin2 code2 pin2 1k
rpin1 code1 pin1 1k
rpin0 code0 pin0 1k
xdiff tank_g tank_d pin2 pin1 pin0 vdd 0 cap_bank

* drive a second bank in common mode
lchoke_common_g bias port_common_g 1m
lchoke_common_d bias port_common_d 1m
rsource_common_g drive_p coupled_common_g 50
rsource_common_d drive_p coupled_common_d 50
ccouple_common_g coupled_common_g port_common_g 100p
ccouple_common_d coupled_common_d port_common_d 100p
vmeas_common_g port_common_g common_g 0
vmeas_common_d port_common_d common_d 0
rpin2_common code2 pin2_common 1k
rpin1_common code1 pin1_common 1k
rpin0_common code0 pin0_common 1k
xcommon common_g common_d pin2_common pin1_common pin0_common vdd_common 0 cap_bank

* repeat the differential drive at the low supply
lchoke_low_g bias port_low_g 1m
lchoke_low_d bias port_low_d 1m
rsource_low_g drive_p coupled_low_g 50
rsource_low_d drive_n coupled_low_d 50
ccouple_low_g coupled_low_g port_low_g 100p
ccouple_low_d coupled_low_d port_low_d 100p
vmeas_low_g port_low_g low_g 0
vmeas_low_d port_low_d low_d 0
rpin2_low code2_low pin2_low 1k
rpin1_low code1_low pin1_low 1k
rpin0_low code0_low pin0_low 1k
xlow low_g low_d pin2_low pin1_low pin0_low vdd_low 0 cap_bank

* repeat it at the high supply
lchoke_high_g bias port_high_g 1m
lchoke_high_d bias port_high_d 1m
rsource_high_g drive_p coupled_high_g 50
rsource_high_d drive_n coupled_high_d 50
ccouple_high_g coupled_high_g port_high_g 100p
ccouple_high_d coupled_high_d port_high_d 100p
vmeas_high_g port_high_g high_g 0
vmeas_high_d port_high_d high_d 0
rpin2_high code2_high pin2_high 1k
rpin1_high code1_high pin1_high 1k
rpin0_high code0_high pin0_high 1k
xhigh high_g high_d pin2_high pin1_high pin0_high vdd_high 0 cap_bank

* the whole oscillator at its bias, for each code's small-signal frequency
vbench bench_vdd 0 {vdd}
xdut tank_g_osc tank_d_osc iref bias_en osc_en dac3 dac2 dac1 dac0 pin2_osc pin1_osc pin0_osc lo vdd_osc 0 pavpierce
vsupply_osc vdd_osc 0 {vdd}
xcoil tank_g_osc tank_d_osc coil
xsource iref bench_vdd 0 iref_source
cload lo 0 100f
rbias_en vdd_osc bias_en 1k
rosc_en vdd_osc osc_en 1k
rdac3 vdd_osc dac3 1k
rdac2 dac2 0 1k
rdac1 dac1 0 1k
rdac0 dac0 0 1k
rpin2_osc code2 pin2_osc 1k
rpin1_osc code1 pin1_osc 1k
rpin0_osc code0 pin0_osc 1k
itest_g 0 tank_g_osc dc 0 ac 0
itest_d 0 tank_d_osc dc 0 ac 0

* KLU factors the extracted RC network several times faster than Sparse, in each AC point too
.option klu

.control
let omega = 2*pi*2.4e9
let fcrit = vector(8)
let cdiff = vector(8)
let qdiff = vector(8)
let bias_worst = 0

* read the supply for the code levels
op
let supply = v(vdd)
set supply_volts = "$&supply"

* Set each code by altering its sources, since alterparam needs a reset that reloads the model libraries.
foreach k 0 1 2 3 4 5 6 7
  echo bank_cap: code $k
  let bits = vector(3)
  let bits[2] = floor($k / 4)
  let bits[1] = floor($k / 2) - 2 * floor($k / 4)
  let bits[0] = $k - 2 * floor($k / 2)
  foreach bit 0 1 2
    let level = bits[$bit] * $supply_volts
    let level_low = bits[$bit] * 1.08
    let level_high = bits[$bit] * 1.32
    alter vcode$bit dc = $&level
    alter vcode{$bit}_low dc = $&level_low
    alter vcode{$bit}_high dc = $&level_high
  end

  * check the switch nodes and read the leakage at the end codes
  * The node levels stand in for a convergence check, because a failed op falls back silently.
  if $k = 0 or $k = 7
    op
    if $k = 0
      let target = v(vdd)
    else
      let target = 0
    end
    let worst = 0
    foreach node xdiff.a0 xdiff.b0 xdiff.a1 xdiff.b1 xdiff.a2 xdiff.b2
      let error = abs(v($node) - target)
      if error > worst
        let worst = error
      end
    end
    let idd = -i(vsupply)*1e6
    echo idd_code{$k}_ua = $&idd
    if worst*1e3 > const.bias_worst
      let const.bias_worst = worst*1e3
    end
  end

  * find the oscillator's small-signal frequency at this code, as in core_op
  alter itest_g acmag = 1
  alter itest_d acmag = 0
  ac lin 241 1.8g 3.0g
  set gate_plot = $curplot
  alter itest_g acmag = 0
  alter itest_d acmag = 1
  ac lin 241 1.8g 3.0g
  let z11 = {$gate_plot}.v(tank_g_osc)
  let z21 = {$gate_plot}.v(tank_d_osc)
  let z12 = v(tank_g_osc)
  let z22 = v(tank_d_osc)
  let zdet = z11 * z22 - z12 * z21
  let needed = (z22 * z11 / zdet - z12 * z12 / zdet) / (-z12)
  let needed_im = imag(needed)
  meas ac f_crit when needed_im=0 cross=1
  let f_mhz = f_crit / 1e6
  echo f_crit_mhz_code{$k} = $&f_mhz
  let const.fcrit[$k] = f_crit
  alter itest_d acmag = 0

  ac lin 1 2.4g 2.4g

  * read the differential capacitance and Q
  let ydiff = (i(vmeas_g) - i(vmeas_d))/2/(v(tank_g) - v(tank_d))
  let cval = imag(ydiff)/omega*1e15
  let qval = imag(ydiff)/real(ydiff)
  echo c_code{$k}_ff = $&cval
  echo q_code{$k} = $&qval
  let const.cdiff[$k] = cval
  let const.qdiff[$k] = qval

  * read each side's capacitance to vss
  let cgval = imag(i(vmeas_common_g)/v(common_g))/omega*1e15
  let cdval = imag(i(vmeas_common_d)/v(common_d))/omega*1e15
  echo cg_code{$k}_ff = $&cgval
  echo cd_code{$k}_ff = $&cdval

  * compare the supplies with the MSB off
  if $k = 3
    let ylow = (i(vmeas_low_g) - i(vmeas_low_d))/2/(v(low_g) - v(low_d))
    let yhigh = (i(vmeas_high_g) - i(vmeas_high_d))/2/(v(high_g) - v(high_d))
    let change = (imag(yhigh) - imag(ylow))/omega*1e15
    echo c_change_ff = $&change
  end
end

* find the steps and the worst Q
setplot const
let steps = cdiff[1,7] - cdiff[0,6]
let step_max = vecmax(steps)
let step_min = vecmin(steps)
let ratio = step_max/step_min
let qmin = vecmin(qdiff[1,7])
echo step_max_ff = $&step_max
echo step_min_ff = $&step_min
echo step_ratio = $&ratio
echo q_min = $&qmin
echo bias_error_mv = $&bias_worst

* find the frequency steps between neighbouring codes and the span about code 3
let step_pct = 100 * (fcrit[0,6] - fcrit[1,7]) / fcrit[0,6]
let step_max_pct = vecmax(step_pct)
let step_min_pct = vecmin(step_pct)
let span_up_pct = 100 * (fcrit[0] / fcrit[3] - 1)
let span_down_pct = 100 * (1 - fcrit[7] / fcrit[3])
echo step_max_pct = $&step_max_pct
echo step_min_pct = $&step_min_pct
echo span_up_pct = $&span_up_pct
echo span_down_pct = $&span_down_pct
rusage everything
.endc

.end
