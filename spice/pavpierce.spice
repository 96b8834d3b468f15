* pavpierce top level

.subckt pavpierce tank_g tank_d iref bias_en osc_en dac[3] dac[2] dac[1] dac[0] bank[2] bank[1] bank[0] lo vdd vss

* oscillator core and LO buffer
xosc tank_g tank_d iref bias_en osc_en dac[3] dac[2] dac[1] dac[0] bank[2] bank[1] bank[0] vdd vss osc_core
xbuffer tank_d osc_en lo vdd vss lo_buffer

* wire loads at the ports of lo_buffer
xcw_buffer_in tank_d vss cparasitic c=3f
xcw_buffer_lo lo vss cparasitic c=5f

* line from osc_core's tank_d to the buffer
xcw_buffer_line tank_d vss cparasitic c=5f
xcw_osc_en osc_en vss cparasitic c=10f

.ends pavpierce
