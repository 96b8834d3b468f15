pavpierce with its sequencer, from reset to a running LO
.include spice/osc_core.spice
.include spice/pavpierce.spice
.include benches/parts.spice

* supplies
vsupply vdd 0 {vdd}
vbench bench_vdd 0 {vdd}

* oscillator, coil, reference and load
xdut tank_g tank_d iref bias_en osc_en dac3 dac2 dac1 dac0 bank2 bank1 bank0 lo vdd 0 pavpierce
xcoil tank_g tank_d coil
xsource iref bench_vdd 0 iref_source
cload lo 0 100f

* DAC code 8 and bank code 3 through 1 kohm
rdac3 vdd dac3 1k
rdac2 dac2 0 1k
rdac1 dac1 0 1k
rdac0 dac0 0 1k
rbank2 bank2 0 1k
rbank1 vdd bank1 1k
rbank0 vdd bank0 1k

* reference clock, reset and run
* The first clock edge comes at 15.625 ns, so bias_en rises there, osc_en 32 cycles later
* and ready 37 cycles later, at about 1172 ns.
vclk clk 0 pulse(0 {vdd} 15.525n 200p 200p 15.425n 31.25n)
vrst_n rst_n 0 pwl(0 0 5n 0 5.2n {vdd})
vrun run 0 pwl(0 0 10n 0 10.2n {vdd})

* sequencer in Icarus
abridge_in [clk rst_n run] [clk_logic rst_n_logic run_logic] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
asequencer [clk_logic rst_n_logic run_logic] [bias_en_logic osc_en_logic ready_logic] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/pavpierce_seq.vvp"] delay=150p

* sequencer outputs through the kit's buffers on the IP's supply
abridge_out [bias_en_logic osc_en_logic ready_logic] [bias_en_cell osc_en_cell ready] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
xbuffer_bias bias_en bias_en_cell vdd 0 sg13g2_buf_1
xbuffer_osc osc_en osc_en_cell vdd 0 sg13g2_buf_1
cready ready 0 5f

* KLU factors the extracted RC network several times faster than Sparse
.option klu

.control
* loosen the step control for the oscillation
* XSPICE cuts trtol to 1 whenever a code model is present, which doubles the oscillator's time points,
* although the bridges here pass only logic edges. trtol keeps its default of 7 and reltol goes from 1e-4
* to 3e-4. On the schematic at tt the two moved the LO swing from 104.2 % to 103.4 % of vdd and the gate
* swing by +0.3 %.
set xtrtol=7
option reltol=3e-4

* run from reset with no fine step cap
* Icarus runs once per ngspice run, so the deck has no operating point of its own.
echo "system: transient from reset to ready"
save v(vdd) v(lo) v(bias_en) v(osc_en) v(ready) v(tank_g) i(vsupply)
tran 20p 1178n 0 2n
let time_points = length(time)
let supply = v(vdd)[0]
let half = supply/2
let start_bias_en = v(bias_en)[0]
let start_osc_en = v(osc_en)[0]
print time_points start_bias_en start_osc_en

* find the sequence
echo "system: measuring"
* A failed measure keeps the value that it had, so a ready that never rises reads as 1 s.
let t_ready = 1
meas tran t_bias_en when v(bias_en)=half rise=1
meas tran t_osc_en when v(osc_en)=half rise=1
meas tran t_ready when v(ready)=half rise=1
let t_bias_en_ns = t_bias_en*1e9
let t_osc_en_ns = t_osc_en*1e9
let t_ready_ns = t_ready*1e9
let settle_ns = (t_osc_en - t_bias_en)*1e9
let start_ns = (t_ready - t_osc_en)*1e9
print t_bias_en_ns t_osc_en_ns t_ready_ns settle_ns start_ns

* read the least LO swing over four 1 ns windows after ready
meas tran lo_pp1 pp v(lo) from=1174n to=1175n
meas tran lo_pp2 pp v(lo) from=1175n to=1176n
meas tran lo_pp3 pp v(lo) from=1176n to=1177n
meas tran lo_pp4 pp v(lo) from=1177n to=1178n
let least = min(min(lo_pp1, lo_pp2), min(lo_pp3, lo_pp4))
let lo_swing_pct = 100*least/supply
if t_ready gt 1174n
  echo "system: ready did not rise before the swing window, so the swing is not counted"
  let lo_swing_pct = 0
end
meas tran gate_pp pp v(tank_g) from=1174n to=1178n
let gate_pp_mv = gate_pp*1e3
print lo_swing_pct gate_pp_mv
rusage everything
.endc

.end
