Datasheet
=========

This file is written by ``scripts/datasheet.py`` from the figures of one ``signoff run signoff/pavpierce.toml``. The
Netlist column says what each row was simulated on: *extracted* cells come from the drawn layouts (osc_core with its wire
resistance, the leaves with capacitance), *schematic* cells from the xschem leaves with junction areas and the estimated
wire loads of the top level, and *layout* rows measure drawn geometry. No figure is from the model yet, and a row with no
bench yet is not listed. Corners are tt (1.20 V, 27 C), ss_hot (1.08 V, 85 C, wcs passives), ss_cold (1.08 V, -40 C, wcs)
and ff_cold (1.32 V, -40 C, bcs). A value in bold misses its limit.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Mismatch at tt
     - Netlist
   * - distance of f0 from 2.40 GHz at the bank code nearest to it (transistors)
     - at most 1 %
     - 0.2336
     - 0.3834
     - 0.3422
     - 0.1007
     - 
     - extracted osc_core, schematic lo_buffer
   * - osc_en to 90 % of the final gate amplitude, bias settled beforehand (transistors)
     - at most 150 ns
     - 13.94
     - 17.67
     - 13.48
     - 10.98
     - 
     - extracted osc_core, schematic lo_buffer
   * - peak gate amplitude at the nominal DAC code and the bank code of the frequency row (transistors)
     - at least 100, at most 300 mV
     - 186.2
     - 174.7
     - 181.9
     - 195.6
     - 
     - extracted osc_core, schematic lo_buffer
   * - the amplitude row over fixed-seed mismatch samples at the typical corner (transistors)
     - at least 100, at most 300 mV
     - 
     - 
     - 
     - 
     - 173.7 to 192
     - extracted osc_core, schematic lo_buffer
   * - magnitude of the frequency change over 1.08 to 1.32 V, divided by 0.24 V (transistors)
     - at most 40 MHz/V
     - 12.34
     - 10.2
     - 8.656
     - 15.09
     - 
     - extracted osc_core, schematic lo_buffer
   * - mean supply current while running, buffer included (transistors)
     - at most 3.2 mA
     - 2.077
     - 
     - 
     - 
     - 
     - extracted osc_core, schematic lo_buffer
   * - LO peak-to-peak swing at the 100 fF load, as a share of the supply (transistors)
     - at least 80 %
     - 103.9
     - 
     - 
     - 
     - 
     - extracted osc_core, schematic lo_buffer
   * - phase margin of the resistor-feedback loop around the buffer's first inverter (transistors)
     - at least 45 deg
     - 96.47
     - 90.19
     - 95.4
     - 98.98
     - 
     - schematic lo_buffer
   * - sigma of the core current's error at the nominal code before trim (transistors)
     - at most 4 % (stretch)
     - 
     - 
     - 
     - 
     - 2.554
     - extracted bias_dac and pierce_core
   * - bank code 0 above 2.40 GHz, so that extraction and the slow corners keep a code above the target (transistors)
     - at least 0.25 %
     - 4.197
     - 0.4958
     - 0.4213
     - 8.277
     - 
     - extracted osc_core, schematic lo_buffer
   * - the range_top row over fixed-seed mismatch samples at the typical corner (transistors)
     - at least 0.25 %
     - 
     - 
     - 
     - 
     - 4.188 to 4.206
     - extracted osc_core, schematic lo_buffer
   * - bank code 7 below 2.40 GHz, so that the fast corner keeps a code below the target (transistors)
     - at least 0.25 %
     - 5.142
     - 8.834
     - 8.919
     - 0.9962
     - 
     - extracted osc_core, schematic lo_buffer
   * - the range_bottom row over fixed-seed mismatch samples at the typical corner (transistors)
     - at least 0.25 %
     - 
     - 
     - 
     - 
     - 5.13 to 5.15
     - extracted osc_core, schematic lo_buffer
   * - core current at DAC code 8 from the 20 uA reference, 1160 uA within 5 % (transistors)
     - at least 1102, at most 1218 uA
     - 1187
     - 1152
     - 1112
     - 1202
     - 
     - extracted bias_dac and pierce_core
   * - least step of the core current between neighbouring codes, at least half of the 140 uA LSB (transistors)
     - at least 70 uA
     - 138.4
     - 121.8
     - 119.3
     - 142
     - 
     - extracted bias_dac and pierce_core
   * - bias_en to the dummy current staying within 1 % of its final value (transistors)
     - at most 1000 ns
     - 444.4
     - 598.7
     - 618.8
     - 348.5
     - 
     - extracted bias_dac and pierce_core
   * - iref pin voltage with bias_en low, above vss - 50 mV (transistors)
     - at least -50 mV
     - 0.08135
     - 0.272
     - 0.0002549
     - 0.008746
     - 
     - extracted bias_dac and pierce_core
   * - vdd less the iref pin voltage with bias_en low (transistors)
     - at least 0 mV
     - 1200
     - 1080
     - 1080
     - 1320
     - 
     - extracted bias_dac and pierce_core
   * - small-signal gm of M1 over the tank's Gmcrit at the bank code nearest 2.40 GHz (transistors)
     - at least 1.35
     - 1.506
     - 1.427
     - 1.651
     - 1.632
     - 
     - extracted osc_core, schematic lo_buffer
   * - unity-gain frequency of M1 at its bias, at least 4 f0 (transistors)
     - at least 9.6 GHz
     - 14.7
     - 14.09
     - 15.36
     - 15.17
     - 
     - extracted osc_core, schematic lo_buffer
   * - inversion coefficient of M1 at the nominal current (transistors)
     - at most 2
     - 1.363
     - 
     - 
     - 
     - 
     - extracted osc_core, schematic lo_buffer
   * - difference of the gate-side and drain-side tank capacitances, C1 and C2 with every parasitic (transistors)
     - at most 5 %
     - 0.1501
     - 0.05883
     - 0.3034
     - 0.2682
     - 
     - extracted osc_core, schematic lo_buffer
   * - rise of (1 + gamma) at 2.4 GHz when the DAC is steered into the core and the buffer attached (transistors)
     - at most 1 dB
     - **1.373**
     - **1.378**
     - **1.363**
     - **1.397**
     - 
     - extracted leaves, schematic lo_buffer
   * - largest frequency step between neighbouring bank codes, from the small-signal network (transistors)
     - at most 1.6 %
     - 1.444
     - 1.505
     - 1.507
     - 1.369
     - 
     - extracted cap_bank and osc_core, schematic lo_buffer
   * - least Q of the bank between tank_g and tank_d at 2.4 GHz over codes 1 to 7 (transistors)
     - at least 40
     - 109.3
     - 75.52
     - 91.5
     - 133.2
     - 
     - extracted cap_bank and osc_core, schematic lo_buffer
   * - largest over least step of the bank's differential capacitance between neighbouring codes (transistors)
     - at most 1.1
     - 1.041
     - 1.038
     - 1.037
     - 1.044
     - 
     - extracted cap_bank and osc_core, schematic lo_buffer
   * - LO peak-to-peak swing into 100 fF as a share of the supply, 150 mV at in (transistors)
     - at least 80 %
     - 103.3
     - 90.79
     - 97.93
     - 102.7
     - 
     - schematic lo_buffer
   * - LO duty cycle at the half-supply crossing, 150 mV at in (transistors)
     - at least 45, at most 55 %
     - 49.97
     - 49.68
     - 49.62
     - 49.72
     - 
     - schematic lo_buffer
   * - the buffer_duty row over fixed-seed mismatch samples at the typical corner, since the mixer needs it in every sample (transistors)
     - at least 45, at most 55 %
     - 
     - 
     - 
     - 
     - 49.51 to 50.43
     - schematic lo_buffer
   * - mean supply current of the buffer alone while driving 100 fF at 2.4 GHz (transistors)
     - at most 900 uA
     - 809.5
     - 
     - 
     - 
     - 
     - schematic lo_buffer
   * - input capacitance at 2.4 GHz at the bias point, the buffer's share of the tank (transistors)
     - at most 60 fF
     - 32.76
     - 30.91
     - 32.89
     - 34.64
     - 
     - schematic lo_buffer
   * - input capacitance at 1.32 V less that at 1.08 V, at 2.4 GHz (transistors)
     - at most 5 fF
     - 1.548
     - 1.62
     - 1.997
     - 1.665
     - 
     - schematic lo_buffer
   * - farthest distance from any part of N+ active outside NWell to a contacted substrate tie, worst drawn cell (layout)
     - at most 20 um
     - 7.403
     - 
     - 
     - 
     - 
     - layout of every drawn cell
   * - gaps below the specification's spacing beside a wide line, Metal1 to Metal5 and TopMetal2, over every drawn cell (layout)
     - at most 0
     - 0
     - 
     - 
     - 
     - 
     - layout of every drawn cell

Curves
------

.. figure:: plots/bank_tuning.png

   Small-signal oscillation frequency against bank code at each corner, from the osc bench's small-signal pass (extracted osc_core).

.. figure:: plots/startup_tt.png

   Gate voltage and LO output from osc_en at tt, from the osc bench's transient (extracted osc_core).

.. figure:: plots/osc_core_layout.png

   osc_core as drawn: pierce_core under the coil terminals, cap_bank below it and bias_dac at the bottom.
