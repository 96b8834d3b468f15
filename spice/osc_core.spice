* Oscillator core: Pierce core, cap bank and bias DAC up to the coil terminals

.subckt osc_core tank_g tank_d iref bias_en osc_en dac[3] dac[2] dac[1] dac[0] bank[2] bank[1] bank[0] vdd vss
xcore tank_g tank_d vss pierce_core
xbank tank_g tank_d bank[2] bank[1] bank[0] vdd vss cap_bank
xdac iref bias_en osc_en dac[3] dac[2] dac[1] dac[0] tank_d vdd vss bias_dac
.ends osc_core
