bias_dac alone at code 8 into the core's drain voltage
.include benches/parts.spice

* power the DAC and its reference source
vdd vdd 0 {vdd}
xsource iref vdd 0 iref_source

* drive the control pins through 1 kohm, running at code 8
vbias bias_en_drive 0 {vdd}
rbias bias_en_drive bias_en 1k
vosc osc_en_drive 0 {vdd}
rosc osc_en_drive osc_en 1k
vdac3 dac3_drive 0 {vdd}
rdac3 dac3_drive dac3 1k
rdac2 dac2 0 1k
rdac1 dac1 0 1k
rdac0 dac0 0 1k

* The output feeds a source at the core's DC drain voltage of the corner through an inductor,
* whose voltage is zero only at a true operating point.
xdac iref bias_en osc_en dac3 dac2 dac1 dac0 out vdd 0 bias_dac
lsense out drain 1n
vdrain drain 0 {vdrain}

.control
op
let inductor_uv = abs(v(out) - v(drain)) * 1e6
if inductor_uv gt 0.01
  echo "error: no DC operating point"
else
  let ib_ua = i(vdrain) * 1e6
  print ib_ua
end
rusage everything
.endc
.end
