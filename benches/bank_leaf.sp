* Cap bank alone, capacitance and Q per code

* split the code into bits
.param code=0
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4)}

* supply and code, each bit through a source resistance
vsupply vdd 0 {vdd}
vcode2 code2 0 {bit2*vdd}
vcode1 code1 0 {bit1*vdd}
vcode0 code0 0 {bit0*vdd}
rpin2 code2 pin2 1k
rpin1 code1 pin1 1k
rpin0 code0 pin0 1k

* bias the tank ports at the core's level and drive them differentially at 2.4 GHz
vbias bias 0 0.5
vdrive_p drive_p 0 dc 0 ac 0.5
vdrive_n drive_n 0 dc 0 ac 0.5 180
lchoke_g bias port_g 1m
lchoke_d bias port_d 1m
rsource_g drive_p coupled_g 50
rsource_d drive_n coupled_d 50
ccouple_g coupled_g port_g 100p
ccouple_d coupled_d port_d 100p
vmeas_g port_g tank_g 0
vmeas_d port_d tank_d 0
xbank tank_g tank_d pin2 pin1 pin0 vdd 0 cap_bank

.control
let omega = 2*pi*2.4e9
let cdiff = vector(8)
let qdiff = vector(8)
let bias_worst = 0

foreach k 0 1 2 3 4 5 6 7
  echo bank_leaf: code $k
  alterparam code = $k
  reset

  * check that every switch node sits at its level, vss when its bit is set and vdd when not
  * The levels stand in for a convergence check, because a failed op falls back silently.
  op
  let bit = vector(3)
  let bit[0] = $k - 2*floor($k/2)
  let bit[1] = floor($k/2) - 2*floor($k/4)
  let bit[2] = floor($k/4)
  foreach unit 0 1 2
    foreach side a b
      let error = abs(v(xbank.$side$unit) - v(vdd)*(1 - bit[$unit]))*1e3
      if error > const.bias_worst
        let const.bias_worst = error
      end
    end
  end

  * read the differential capacitance and Q
  ac lin 1 2.4g 2.4g
  let ydiff = (i(vmeas_g) - i(vmeas_d))/2/(v(tank_g) - v(tank_d))
  let cval = imag(ydiff)/omega*1e15
  let qval = imag(ydiff)/real(ydiff)
  echo c_code{$k}_ff = $&cval
  echo q_code{$k} = $&qval
  let const.cdiff[$k] = cval
  let const.qdiff[$k] = qval
end

* find the steps and the worst Q, which is printed only if the switch nodes held their levels
setplot const
let steps = cdiff[1,7] - cdiff[0,6]
let step_max = vecmax(steps)
let step_min = vecmin(steps)
let ratio = step_max/step_min
let qmin = vecmin(qdiff[1,7])
echo step_max_ff = $&step_max
echo step_min_ff = $&step_min
echo step_ratio = $&ratio
echo bias_error_mv = $&bias_worst
if bias_worst lt 10
  echo q_min = $&qmin
else
  echo bank_leaf: switch nodes off their levels by $&bias_worst mV and no Q is given
end
rusage everything
.endc

.end
