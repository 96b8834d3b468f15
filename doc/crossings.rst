Corner crossings
================

The corners in CI are not all the crossings that the specification's ranges allow. `make crossings` runs each block's shortest bench and one osc run at the crossings below, outside CI, and writes this page. Each table gives the command that made it and every row that the bench printed, met or not. signoff calls a run 'on the schematic' when any of its cells is a schematic: core_op and osc run on osc_core extracted with wire resistance and lo_buffer's schematic, bank on cap_bank and osc_core extracted, dac and bias on bias_dac and pierce_core extracted, and buffer on lo_buffer's schematic. Rows that the configuration binds at tt alone (supply_current, buffer_current, core_inversion) are printed against their typical limits for information.

Fast transistors, hot, at the low supply (ff, 85 C, 1.08 V, passives bcs)
-------------------------------------------------------------------------

``signoff sim benches/crossings.toml core_op --corner ff_hot_low --samples 0`` (exit 1, 28 s)

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Unit
     - Status
   * - small-signal gm of M1 over the tank's Gmcrit at the bank code nearest 2.40 GHz (transistors)
     - at least 1.35
     - 1.3403
     - 
     - missed on the schematic
   * - unity-gain frequency of M1 at its bias, at least 4 f0 (transistors)
     - at least 9.6
     - 9.8149
     - GHz
     - met on the schematic
   * - inversion coefficient of M1 at the nominal current (transistors)
     - at most 2
     - 0.84729
     - 
     - met on the schematic
   * - difference of the gate-side and drain-side tank capacitances, C1 and C2 with every parasitic (transistors)
     - at most 5
     - 0.14419
     - %
     - met on the schematic

``signoff sim benches/crossings.toml bank --corner ff_hot_low --samples 0`` (exit 0, 45 s)

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Unit
     - Status
   * - largest frequency step between neighbouring bank codes, from the small-signal network (transistors)
     - at most 1.6
     - 1.3568
     - %
     - met on the schematic
   * - least Q of the bank between tank_g and tank_d at 2.4 GHz over codes 1 to 7 (transistors)
     - at least 40
     - 96.823
     - 
     - met on the schematic
   * - largest over least step of the bank's differential capacitance between neighbouring codes (transistors)
     - at most 1.1
     - 1.0437
     - 
     - met on the schematic

``signoff sim benches/crossings.toml dac --corner ff_hot_low --samples 0`` (exit 0, 5 s)

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Unit
     - Status
   * - core current at DAC code 8 from the 20 uA reference, 1020 uA within 5 % (transistors)
     - at least 969, at most 1071
     - 1016
     - uA
     - met
   * - least step of the core current between neighbouring codes, at least half of the 60 uA LSB (transistors)
     - at least 30
     - 54.36
     - uA
     - met

``signoff sim benches/crossings.toml bias --corner ff_hot_low --samples 0`` (exit 0, 32 s)

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Unit
     - Status
   * - bias_en to the dummy current staying within 1 % of its final value (transistors)
     - at most 1000
     - 390.83
     - ns
     - met
   * - iref pin voltage with bias_en low, above vss - 50 mV (transistors)
     - at least -50
     - 16.153
     - mV
     - met
   * - vdd less the iref pin voltage with bias_en low (transistors)
     - at least 0
     - 1063.8
     - mV
     - met
   * - iref pin less the diode voltage of the source's reference device, running; the pin diode is a copy of that device, whose gm/Id is at most 13.5 /V (ff_cold), so 0.7 mV holds the reference within 1 % (transistors)
     - at least -0.7, at most 0.7
     - 0.13839
     - mV
     - met
   * - phase margin of the loop that holds the units' drain x at the reference's drain xr, opened across the cascode gate switch in both osc_en states (transistors)
     - at least 45
     - 82.212
     - deg
     - met
   * - bias_en to x - xr staying within 5 mV of its final value, inside the sequencer's 1 us wait (transistors)
     - at most 1000
     - 313.79
     - ns
     - met

``signoff sim benches/crossings.toml buffer --corner ff_hot_low --samples 0`` (exit 0, 4 s)

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Unit
     - Status
   * - phase margin of the resistor-feedback loop around the buffer's first inverter (transistors)
     - at least 45
     - 95.023
     - deg
     - met on the schematic
   * - LO peak-to-peak swing into 100 fF as a share of the supply, 150 mV at in (transistors)
     - at least 80
     - 102.14
     - %
     - met on the schematic
   * - LO duty cycle at the half-supply crossing, 150 mV at in (transistors)
     - at least 45, at most 55
     - 50.284
     - %
     - met on the schematic
   * - mean supply current of the buffer alone while driving 100 fF at 2.4 GHz (transistors)
     - at most 900
     - 758.35
     - uA
     - met on the schematic
   * - input capacitance at 2.4 GHz at the bias point, the buffer's share of the tank (transistors)
     - at most 60
     - 30.72
     - fF
     - met on the schematic
   * - input capacitance at 1.32 V less that at 1.08 V, at 2.4 GHz (transistors)
     - at most 5
     - 1.4824
     - fF
     - met on the schematic

``signoff sim benches/crossings.toml osc --corner ff_hot_low --samples 0`` (exit 0, 141 s)

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Unit
     - Status
   * - distance of f0 from 2.40 GHz at the bank code nearest to it (transistors)
     - at most 1
     - 0.26176
     - %
     - met on the schematic
   * - osc_en to 90 % of the final gate amplitude, bias settled beforehand (transistors)
     - at most 150
     - 19.787
     - ns
     - met on the schematic
   * - peak gate amplitude at the nominal DAC code and the bank code of the frequency row (transistors)
     - at least 100, at most 300
     - 142.25
     - mV
     - met on the schematic
   * - magnitude of the frequency change over 1.08 to 1.32 V, divided by 0.24 V (transistors)
     - at most 40
     - 4.6147
     - MHz/V
     - met on the schematic
   * - mean supply current while running, buffer included (transistors)
     - at most 3.2
     - 1.8689
     - mA
     - met on the schematic
   * - LO peak-to-peak swing at the 100 fF load, as a share of the supply (transistors)
     - at least 80
     - 102.06
     - %
     - met on the schematic
   * - peak gate amplitude at the nominal DAC code and the bank code nearest 2.40 GHz, within 10 % of the 150 mV design target (transistors)
     - at least 135, at most 165
     - 142.25
     - mV
     - met on the schematic
   * - bank code 0 above 2.40 GHz, so that extraction and the slow corners keep a code above the target (transistors)
     - at least 0.25
     - 8.4483
     - %
     - met on the schematic
   * - bank code 7 below 2.40 GHz, so that the fast corner keeps a code below the target (transistors)
     - at least 0.25
     - 0.7525
     - %
     - met on the schematic

Slow transistors and cold with fast passives (ss, -40 C, 1.08 V, res and cap bcs)
---------------------------------------------------------------------------------

``signoff sim benches/crossings.toml core_op --corner ss_cold_fast_passives --samples 0`` (exit 0, 30 s)

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Unit
     - Status
   * - small-signal gm of M1 over the tank's Gmcrit at the bank code nearest 2.40 GHz (transistors)
     - at least 1.35
     - 1.6399
     - 
     - met on the schematic
   * - unity-gain frequency of M1 at its bias, at least 4 f0 (transistors)
     - at least 9.6
     - 11.642
     - GHz
     - met on the schematic
   * - inversion coefficient of M1 at the nominal current (transistors)
     - at most 2
     - 0.8272
     - 
     - met on the schematic
   * - difference of the gate-side and drain-side tank capacitances, C1 and C2 with every parasitic (transistors)
     - at most 5
     - 0.45685
     - %
     - met on the schematic

``signoff sim benches/crossings.toml bank --corner ss_cold_fast_passives --samples 0`` (exit 0, 46 s)

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Unit
     - Status
   * - largest frequency step between neighbouring bank codes, from the small-signal network (transistors)
     - at most 1.6
     - 1.3492
     - %
     - met on the schematic
   * - least Q of the bank between tank_g and tank_d at 2.4 GHz over codes 1 to 7 (transistors)
     - at least 40
     - 108.81
     - 
     - met on the schematic
   * - largest over least step of the bank's differential capacitance between neighbouring codes (transistors)
     - at most 1.1
     - 1.0439
     - 
     - met on the schematic

``signoff sim benches/crossings.toml dac --corner ss_cold_fast_passives --samples 0`` (exit 0, 6 s)

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Unit
     - Status
   * - core current at DAC code 8 from the 20 uA reference, 1020 uA within 5 % (transistors)
     - at least 969, at most 1071
     - 995.48
     - uA
     - met
   * - least step of the core current between neighbouring codes, at least half of the 60 uA LSB (transistors)
     - at least 30
     - 57.17
     - uA
     - met

``signoff sim benches/crossings.toml bias --corner ss_cold_fast_passives --samples 0`` (exit 0, 31 s)

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Unit
     - Status
   * - bias_en to the dummy current staying within 1 % of its final value (transistors)
     - at most 1000
     - 467.49
     - ns
     - met
   * - iref pin voltage with bias_en low, above vss - 50 mV (transistors)
     - at least -50
     - 17.079
     - mV
     - met
   * - vdd less the iref pin voltage with bias_en low (transistors)
     - at least 0
     - 1062.9
     - mV
     - met
   * - iref pin less the diode voltage of the source's reference device, running; the pin diode is a copy of that device, whose gm/Id is at most 13.5 /V (ff_cold), so 0.7 mV holds the reference within 1 % (transistors)
     - at least -0.7, at most 0.7
     - -0.15925
     - mV
     - met
   * - phase margin of the loop that holds the units' drain x at the reference's drain xr, opened across the cascode gate switch in both osc_en states (transistors)
     - at least 45
     - 83.647
     - deg
     - met
   * - bias_en to x - xr staying within 5 mV of its final value, inside the sequencer's 1 us wait (transistors)
     - at most 1000
     - 465.17
     - ns
     - met

``signoff sim benches/crossings.toml buffer --corner ss_cold_fast_passives --samples 0`` (exit 0, 4 s)

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Unit
     - Status
   * - phase margin of the resistor-feedback loop around the buffer's first inverter (transistors)
     - at least 45
     - 94.735
     - deg
     - met on the schematic
   * - LO peak-to-peak swing into 100 fF as a share of the supply, 150 mV at in (transistors)
     - at least 80
     - 91.44
     - %
     - met on the schematic
   * - LO duty cycle at the half-supply crossing, 150 mV at in (transistors)
     - at least 45, at most 55
     - 48.946
     - %
     - met on the schematic
   * - mean supply current of the buffer alone while driving 100 fF at 2.4 GHz (transistors)
     - at most 900
     - 495.66
     - uA
     - met on the schematic
   * - input capacitance at 2.4 GHz at the bias point, the buffer's share of the tank (transistors)
     - at most 60
     - 30.611
     - fF
     - met on the schematic
   * - input capacitance at 1.32 V less that at 1.08 V, at 2.4 GHz (transistors)
     - at most 5
     - 1.7653
     - fF
     - met on the schematic

``signoff sim benches/crossings.toml osc --corner ss_cold_fast_passives --samples 0`` (exit 0, 147 s)

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Unit
     - Status
   * - distance of f0 from 2.40 GHz at the bank code nearest to it (transistors)
     - at most 1
     - 0.2469
     - %
     - met on the schematic
   * - osc_en to 90 % of the final gate amplitude, bias settled beforehand (transistors)
     - at most 150
     - 15.388
     - ns
     - met on the schematic
   * - peak gate amplitude at the nominal DAC code and the bank code of the frequency row (transistors)
     - at least 100, at most 300
     - 154.93
     - mV
     - met on the schematic
   * - magnitude of the frequency change over 1.08 to 1.32 V, divided by 0.24 V (transistors)
     - at most 40
     - 3.1987
     - MHz/V
     - met on the schematic
   * - mean supply current while running, buffer included (transistors)
     - at most 3.2
     - 1.583
     - mA
     - met on the schematic
   * - LO peak-to-peak swing at the 100 fF load, as a share of the supply (transistors)
     - at least 80
     - 95.57
     - %
     - met on the schematic
   * - peak gate amplitude at the nominal DAC code and the bank code nearest 2.40 GHz, within 10 % of the 150 mV design target (transistors)
     - at least 135, at most 165
     - 154.93
     - mV
     - met on the schematic
   * - bank code 0 above 2.40 GHz, so that extraction and the slow corners keep a code above the target (transistors)
     - at least 0.25
     - 8.3358
     - %
     - met on the schematic
   * - bank code 7 below 2.40 GHz, so that the fast corner keeps a code below the target (transistors)
     - at least 0.25
     - 0.81583
     - %
     - met on the schematic

Fast transistors and hot with slow passives (ff, 85 C, 1.32 V, res and cap wcs)
-------------------------------------------------------------------------------

``signoff sim benches/crossings.toml core_op --corner ff_hot_slow_passives --samples 0`` (exit 0, 22 s)

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Unit
     - Status
   * - small-signal gm of M1 over the tank's Gmcrit at the bank code nearest 2.40 GHz (transistors)
     - at least 1.35
     - 1.3727
     - 
     - met on the schematic
   * - unity-gain frequency of M1 at its bias, at least 4 f0 (transistors)
     - at least 9.6
     - 9.8904
     - GHz
     - met on the schematic
   * - inversion coefficient of M1 at the nominal current (transistors)
     - at most 2
     - 0.85658
     - 
     - met on the schematic
   * - difference of the gate-side and drain-side tank capacitances, C1 and C2 with every parasitic (transistors)
     - at most 5
     - 1.1934
     - %
     - met on the schematic

``signoff sim benches/crossings.toml bank --corner ff_hot_slow_passives --samples 0`` (exit 0, 31 s)

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Unit
     - Status
   * - largest frequency step between neighbouring bank codes, from the small-signal network (transistors)
     - at most 1.6
     - 1.5406
     - %
     - met on the schematic
   * - least Q of the bank between tank_g and tank_d at 2.4 GHz over codes 1 to 7 (transistors)
     - at least 40
     - 96.515
     - 
     - met on the schematic
   * - largest over least step of the bank's differential capacitance between neighbouring codes (transistors)
     - at most 1.1
     - 1.0375
     - 
     - met on the schematic

``signoff sim benches/crossings.toml dac --corner ff_hot_slow_passives --samples 0`` (exit 0, 5 s)

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Unit
     - Status
   * - core current at DAC code 8 from the 20 uA reference, 1020 uA within 5 % (transistors)
     - at least 969, at most 1071
     - 1026.7
     - uA
     - met
   * - least step of the core current between neighbouring codes, at least half of the 60 uA LSB (transistors)
     - at least 30
     - 54.163
     - uA
     - met

``signoff sim benches/crossings.toml bias --corner ff_hot_slow_passives --samples 0`` (exit 0, 30 s)

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Unit
     - Status
   * - bias_en to the dummy current staying within 1 % of its final value (transistors)
     - at most 1000
     - 462.88
     - ns
     - met
   * - iref pin voltage with bias_en low, above vss - 50 mV (transistors)
     - at least -50
     - 12.967
     - mV
     - met
   * - vdd less the iref pin voltage with bias_en low (transistors)
     - at least 0
     - 1307
     - mV
     - met
   * - iref pin less the diode voltage of the source's reference device, running; the pin diode is a copy of that device, whose gm/Id is at most 13.5 /V (ff_cold), so 0.7 mV holds the reference within 1 % (transistors)
     - at least -0.7, at most 0.7
     - 0.30885
     - mV
     - met
   * - phase margin of the loop that holds the units' drain x at the reference's drain xr, opened across the cascode gate switch in both osc_en states (transistors)
     - at least 45
     - 77.404
     - deg
     - met
   * - bias_en to x - xr staying within 5 mV of its final value, inside the sequencer's 1 us wait (transistors)
     - at most 1000
     - 360.58
     - ns
     - met

``signoff sim benches/crossings.toml buffer --corner ff_hot_slow_passives --samples 0`` (exit 1, 5 s)

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Unit
     - Status
   * - phase margin of the resistor-feedback loop around the buffer's first inverter (transistors)
     - at least 45
     - 98.356
     - deg
     - met on the schematic
   * - LO peak-to-peak swing into 100 fF as a share of the supply, 150 mV at in (transistors)
     - at least 80
     - 101.95
     - %
     - met on the schematic
   * - LO duty cycle at the half-supply crossing, 150 mV at in (transistors)
     - at least 45, at most 55
     - 50.157
     - %
     - met on the schematic
   * - mean supply current of the buffer alone while driving 100 fF at 2.4 GHz (transistors)
     - at most 900
     - 1160.1
     - uA
     - missed on the schematic
   * - input capacitance at 2.4 GHz at the bias point, the buffer's share of the tank (transistors)
     - at most 60
     - 34.661
     - fF
     - met on the schematic
   * - input capacitance at 1.32 V less that at 1.08 V, at 2.4 GHz (transistors)
     - at most 5
     - 1.6212
     - fF
     - met on the schematic

``signoff sim benches/crossings.toml osc --corner ff_hot_slow_passives --samples 0`` (exit 0, 131 s)

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Unit
     - Status
   * - distance of f0 from 2.40 GHz at the bank code nearest to it (transistors)
     - at most 1
     - 0.65254
     - %
     - met on the schematic
   * - osc_en to 90 % of the final gate amplitude, bias settled beforehand (transistors)
     - at most 150
     - 18.009
     - ns
     - met on the schematic
   * - peak gate amplitude at the nominal DAC code and the bank code of the frequency row (transistors)
     - at least 100, at most 300
     - 148.59
     - mV
     - met on the schematic
   * - magnitude of the frequency change over 1.08 to 1.32 V, divided by 0.24 V (transistors)
     - at most 40
     - 4.9087
     - MHz/V
     - met on the schematic
   * - mean supply current while running, buffer included (transistors)
     - at most 3.2
     - 2.2758
     - mA
     - met on the schematic
   * - LO peak-to-peak swing at the 100 fF load, as a share of the supply (transistors)
     - at least 80
     - 101.98
     - %
     - met on the schematic
   * - peak gate amplitude at the nominal DAC code and the bank code nearest 2.40 GHz, within 10 % of the 150 mV design target (transistors)
     - at least 135, at most 165
     - 148.59
     - mV
     - met on the schematic
   * - bank code 0 above 2.40 GHz, so that extraction and the slow corners keep a code above the target (transistors)
     - at least 0.25
     - 1.0558
     - %
     - met on the schematic
   * - bank code 7 below 2.40 GHz, so that the fast corner keeps a code below the target (transistors)
     - at least 0.25
     - 8.5179
     - %
     - met on the schematic

Ss_hot with every extracted wire resistance of osc_core times 1.32, the high metal corner at 85 C
-------------------------------------------------------------------------------------------------

``WIRE_SCALE=1.32 signoff sim benches/crossings.toml core_op --corner ss_hot --samples 0`` (exit 0, 23 s)

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Unit
     - Status
   * - small-signal gm of M1 over the tank's Gmcrit at the bank code nearest 2.40 GHz (transistors)
     - at least 1.35
     - 1.3598
     - 
     - met on the schematic
   * - unity-gain frequency of M1 at its bias, at least 4 f0 (transistors)
     - at least 9.6
     - 10.391
     - GHz
     - met on the schematic
   * - inversion coefficient of M1 at the nominal current (transistors)
     - at most 2
     - 0.83054
     - 
     - met on the schematic
   * - difference of the gate-side and drain-side tank capacitances, C1 and C2 with every parasitic (transistors)
     - at most 5
     - 0.081837
     - %
     - met on the schematic

``WIRE_SCALE=1.32 signoff sim benches/crossings.toml osc --corner ss_hot --samples 0`` (exit 0, 133 s)

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Unit
     - Status
   * - distance of f0 from 2.40 GHz at the bank code nearest to it (transistors)
     - at most 1
     - 0.7747
     - %
     - met on the schematic
   * - osc_en to 90 % of the final gate amplitude, bias settled beforehand (transistors)
     - at most 150
     - 22.68
     - ns
     - met on the schematic
   * - peak gate amplitude at the nominal DAC code and the bank code of the frequency row (transistors)
     - at least 100, at most 300
     - 136.06
     - mV
     - met on the schematic
   * - magnitude of the frequency change over 1.08 to 1.32 V, divided by 0.24 V (transistors)
     - at most 40
     - 5.0942
     - MHz/V
     - met on the schematic
   * - mean supply current while running, buffer included (transistors)
     - at most 3.2
     - 1.5654
     - mA
     - met on the schematic
   * - LO peak-to-peak swing at the 100 fF load, as a share of the supply (transistors)
     - at least 80
     - 86.655
     - %
     - met on the schematic
   * - peak gate amplitude at the nominal DAC code and the bank code nearest 2.40 GHz, within 10 % of the 150 mV design target (transistors)
     - at least 135, at most 165
     - 136.06
     - mV
     - met on the schematic
   * - bank code 0 above 2.40 GHz, so that extraction and the slow corners keep a code above the target (transistors)
     - at least 0.25
     - 0.94208
     - %
     - met on the schematic
   * - bank code 7 below 2.40 GHz, so that the fast corner keeps a code below the target (transistors)
     - at least 0.25
     - 8.48
     - %
     - met on the schematic
