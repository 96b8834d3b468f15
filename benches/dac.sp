bias_dac code sweep into the core
.include benches/parts.spice

* power the DAC and its reference source
vdd vdd 0 {vdd}
xsource iref vdd 0 iref_source

* drive the control pins through 1 kohm
vbias bias_en_drive 0 {vdd}
rbias bias_en_drive bias_en 1k
vosc osc_en_drive 0 {vdd}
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

.control
* read the supply for the code levels
op
let supply = v(vdd)
set supply = "$&supply"

* sweep every code
set code = 0
set low = 1e6
while $code lt 16
  let bit3 = floor($code / 8)
  let bit2 = floor(($code - 8 * bit3) / 4)
  let bit1 = floor(($code - 8 * bit3 - 4 * bit2) / 2)
  let bit0 = $code - 8 * bit3 - 4 * bit2 - 2 * bit1
  let level3 = bit3 * $supply
  let level2 = bit2 * $supply
  let level1 = bit1 * $supply
  let level0 = bit0 * $supply
  alter vdac3 dc = $&level3
  alter vdac2 dc = $&level2
  alter vdac1 dc = $&level1
  alter vdac0 dc = $&level0
  op

* The coil carries no DC, so its two ends differ only where op fell back to a transient.
  let coil_mv = abs(v(tank_g) - v(tank_d)) * 1000
  if coil_mv gt 0.01
    echo "error: no DC operating point at code $code"
  else
    let now = i(vcore) * 1e6
    set ib_$code = "$&now"
    if $code gt 0
      let step = now - $previous
      if step lt $low
        set low = "$&step"
      end
    end
    set previous = "$&now"
    echo "dac: code $code gives $&now uA"
  end
  let next = $code + 1
  set code = "$&next"
end

* report the nominal code, the steps and every code
let error = 100 * ($ib_8 - 1020) / 1020
echo "ib_ua = $ib_8"
echo "ib_error_pct = $&error"
echo "min_step_ua = $low"
echo "ib_code0_ua = $ib_0"
echo "ib_code1_ua = $ib_1"
echo "ib_code2_ua = $ib_2"
echo "ib_code3_ua = $ib_3"
echo "ib_code4_ua = $ib_4"
echo "ib_code5_ua = $ib_5"
echo "ib_code6_ua = $ib_6"
echo "ib_code7_ua = $ib_7"
echo "ib_code8_ua = $ib_8"
echo "ib_code9_ua = $ib_9"
echo "ib_code10_ua = $ib_10"
echo "ib_code11_ua = $ib_11"
echo "ib_code12_ua = $ib_12"
echo "ib_code13_ua = $ib_13"
echo "ib_code14_ua = $ib_14"
echo "ib_code15_ua = $ib_15"
rusage everything
.endc
.end
