* LO buffer loop gain, loading and swing

* supplies
vdd vdd 0 {vdd}
vdd_lo vdd_lo 0 {1.08 + 0}
vdd_hi vdd_hi 0 {1.32 + 0}

* enables held high at each supply
ven en_src 0 {vdd}
ren en_src en 1k
ven_lo en_lo_src 0 {1.08 + 0}
ren_lo en_lo_src en_lo 1k
ven_hi en_hi_src 0 {1.32 + 0}
ren_hi en_hi_src en_hi 1k

* drain sine through the tank impedance
* The source amplitude makes up for the 30 ohm and 2.2 pF divider, so that in itself swings by amp.
.param amp = 0.15
.param amp_src = {amp*sqrt(1 + (2*3.14159265*2.4g*30*2.2p)**2)}
vtank tank_src 0 dc 0.5 sin(0.5 {amp_src} 2.4g) ac 1
rtank tank_src tank 30
ctank tank 0 2.2p
vin tank in 0
xbuf in en lo vdd 0 lo_buffer
cload lo 0 100f

* loop injections at the two ends of each feedback resistor
iloop1_in 0 xbuf.stage_in dc 0 ac 0
iloop1_out 0 xbuf.stage_out dc 0 ac 0
iloop2_in 0 xbuf.stage2_in dc 0 ac 0
iloop2_out 0 xbuf.stage2_out dc 0 ac 0

* the same leaf at the supply extremes
vtank_lo tank_lo_src 0 dc 0.5 ac 1
rtank_lo tank_lo_src tank_lo 30
ctank_lo tank_lo 0 2.2p
vin_lo tank_lo in_lo 0
xbuf_lo in_lo en_lo lo_lo vdd_lo 0 lo_buffer
cload_lo lo_lo 0 100f

vtank_hi tank_hi_src 0 dc 0.5 ac 1
rtank_hi tank_hi_src tank_hi 30
ctank_hi tank_hi 0 2.2p
vin_hi tank_hi in_hi 0
xbuf_hi in_hi en_hi lo_hi vdd_hi 0 lo_buffer
cload_hi lo_hi 0 100f

.control
echo "buffer: operating point"
op
print v(xbuf.gate_n) v(xbuf.stage_in) v(xbuf.stage_out) v(xbuf.stage2_in) v(xbuf.stage2_out) v(lo) i(vdd)

* input admittance at 2.4 GHz
echo "buffer: input admittance"
ac lin 1 2.4g 2.4g
let omega = 2*pi*2.4g
let y = i(vin)/v(in)
let y_lo = i(vin_lo)/v(in_lo)
let y_hi = i(vin_hi)/v(in_hi)
let cin_ff = imag(y)/omega*1e15
let gin_us = real(y)*1e6
let cin_change_ff = (imag(y_hi) - imag(y_lo))/omega*1e15
print cin_ff gin_us cin_change_ff

* loop gain of each stage
* The loops lie wholly inside the leaf, so they cannot be opened from here. Two .ac runs inject a
* current at each end of a feedback resistor; the two-port they give splits into a reciprocal part
* and the stage's transconductance, and the return ratio of that transconductance is the loop gain.
echo "buffer: loop gain"
alter vtank acmag = 0
alter vtank_lo acmag = 0
alter vtank_hi acmag = 0

* Each stage's resistor runs from its output node to its input node; stage 1's are stage_in and stage_out.
foreach number 1 2
  if $number = 1
    set node = stage
  else
    set node = stage2
  end
  echo "buffer: loop gain of stage $number"
  alter iloop{$number}_in acmag = 1
  ac dec 50 1meg 100g
  set first_plot = $curplot
  alter iloop{$number}_in acmag = 0
  alter iloop{$number}_out acmag = 1
  ac dec 50 1meg 100g
  alter iloop{$number}_out acmag = 0
  let z11 = {$first_plot}.v(xbuf.{$node}_in)
  let z21 = {$first_plot}.v(xbuf.{$node}_out)
  let z12 = v(xbuf.{$node}_in)
  let z22 = v(xbuf.{$node}_out)
  let det = z11*z22 - z12*z21
  let y11 = z22/det
  let y12 = -z12/det
  let y21 = -z21/det
  let y22 = z11/det
  let gm = y21 - y12
  let loop = -gm*y12/(y11*y22 - y12*y12)
  let loop_mag = mag(loop)
  let loop_phase = cph(loop)*180/pi
  print loop_mag[0] loop_phase[0]

  * Zero the margin first, so that a loop whose measurement fails fails the row.
  let margin = 0
  meas ac ugf when loop_mag=1 fall=1
  meas ac phase_at_ugf find loop_phase at=$&ugf
  let ugf_mhz = ugf/1e6
  let margin = 180 + phase_at_ugf
  echo "ugf_stage{$number}_mhz = $&ugf_mhz"
  echo "phase_margin_stage{$number}_deg = $&margin"
  set margin_stage{$number} = "$&margin"
end

* the lower margin of the two loops
let phase_margin_deg = $margin_stage1
if $margin_stage2 lt $margin_stage1
  let phase_margin_deg = $margin_stage2
end
print phase_margin_deg

* transient over 24 whole periods after 10 ns
echo "buffer: transient"
tran 2p 20n
let vsup = v(vdd)[0]
let half = vsup/2
meas tran in_max max v(in) from=10n to=20n
meas tran in_min min v(in) from=10n to=20n
meas tran lo_max max v(lo) from=10n to=20n
meas tran lo_min min v(lo) from=10n to=20n
meas tran t_rise when v(lo)=$&half rise=1 from=10n
meas tran t_rise_last when v(lo)=$&half rise=21 from=10n
meas tran t_fall when v(lo)=$&half fall=1 from=$&t_rise
meas tran t_fall_last when v(lo)=$&half fall=21 from=$&t_rise
meas tran idd avg i(vdd) from=10n to=20n

* figures
let period = (t_rise_last - t_rise)/20
let amp_in_mv = (in_max - in_min)/2*1e3
let swing_pct = (lo_max - lo_min)/vsup*100
let duty_pct = (t_fall - t_rise + t_fall_last - t_rise_last)/(2*period)*100
let idd_ua = -idd*1e6
print amp_in_mv swing_pct duty_pct idd_ua
rusage everything
.endc
.end
