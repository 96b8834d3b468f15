Corner crossings
================

The corners in CI are not all the crossings that the specification's ranges allow. `make crossings` runs each block's shortest bench and one osc run at the crossings below, outside CI, and writes this page. Each table gives the command that made it and every row that the bench printed, met or not. signoff calls a run 'on the schematic' when any of its cells is a schematic: core_op and osc run on osc_core extracted with wire resistance and lo_buffer's schematic, bank on cap_bank and osc_core extracted, dac and bias on bias_dac and pierce_core extracted, and buffer on lo_buffer's schematic. Rows that the configuration binds at tt alone (supply_current, buffer_current, core_inversion) are printed against their typical limits for information.

Fast transistors, hot, at the low supply (ff, 85 C, 1.08 V, passives bcs)
-------------------------------------------------------------------------

``signoff sim benches/crossings.toml core_op --corner ff_hot_low --samples 0`` (exit 0, 48 s)

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Unit
     - Status
   * - small-signal gm of M1 over the tank's Gmcrit at the bank code nearest 2.40 GHz (transistors)
     - at least 1.35
     - 1.3839
     - 
     - met on the schematic
   * - unity-gain frequency of M1 at its bias, at least 4 f0 (transistors)
     - at least 9.6
     - 13.801
     - GHz
     - met on the schematic
   * - inversion coefficient of M1 at the nominal current (transistors)
     - at most 2
     - 1.3913
     - 
     - met on the schematic
   * - difference of the gate-side and drain-side tank capacitances, C1 and C2 with every parasitic (transistors)
     - at most 5
     - 0.89573
     - %
     - met on the schematic

``signoff sim benches/crossings.toml bank --corner ff_hot_low --samples 0`` (exit 0, 130 s)

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Unit
     - Status
   * - largest frequency step between neighbouring bank codes, from the small-signal network (transistors)
     - at most 1.6
     - 1.3542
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

``signoff sim benches/crossings.toml dac --corner ff_hot_low --samples 0`` (exit 0, 6 s)

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Unit
     - Status
   * - core current at DAC code 8 from the 20 uA reference, 1160 uA within 5 % (transistors)
     - at least 1102, at most 1218
     - 1212.8
     - uA
     - met
   * - least step of the core current between neighbouring codes, at least half of the 140 uA LSB (transistors)
     - at least 70
     - 132.24
     - uA
     - met

``signoff sim benches/crossings.toml bias --corner ff_hot_low --samples 0`` (exit 0, 39 s)

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Unit
     - Status
   * - bias_en to the dummy current staying within 1 % of its final value (transistors)
     - at most 1000
     - 323.14
     - ns
     - met
   * - iref pin voltage with bias_en low, above vss - 50 mV (transistors)
     - at least -50
     - 2.3899
     - mV
     - met
   * - vdd less the iref pin voltage with bias_en low (transistors)
     - at least 0
     - 1077.6
     - mV
     - met

``signoff sim benches/crossings.toml buffer --corner ff_hot_low --samples 0`` (exit 0, 5 s)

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

``signoff sim benches/crossings.toml osc --corner ff_hot_low --samples 0`` (exit 0, 775 s)

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Unit
     - Status
   * - distance of f0 from 2.40 GHz at the bank code nearest to it (transistors)
     - at most 1
     - 0.16127
     - %
     - met on the schematic
   * - osc_en to 90 % of the final gate amplitude, bias settled beforehand (transistors)
     - at most 150
     - 15.803
     - ns
     - met on the schematic
   * - peak gate amplitude at the nominal DAC code and the bank code of the frequency row (transistors)
     - at least 100, at most 300
     - 174.32
     - mV
     - met on the schematic
   * - magnitude of the frequency change over 1.08 to 1.32 V, divided by 0.24 V (transistors)
     - at most 40
     - 12.351
     - MHz/V
     - met on the schematic
   * - mean supply current while running, buffer included (transistors)
     - at most 3.2
     - 2.0591
     - mA
     - met on the schematic
   * - LO peak-to-peak swing at the 100 fF load, as a share of the supply (transistors)
     - at least 80
     - 102.71
     - %
     - met on the schematic
   * - bank code 0 above 2.40 GHz, so that extraction and the slow corners keep a code above the target (transistors)
     - at least 0.25
     - 8.2817
     - %
     - met on the schematic
   * - bank code 7 below 2.40 GHz, so that the fast corner keeps a code below the target (transistors)
     - at least 0.25
     - 0.89208
     - %
     - met on the schematic

Slow transistors and cold with fast passives (ss, -40 C, 1.08 V, res and cap bcs)
---------------------------------------------------------------------------------

``signoff sim benches/crossings.toml core_op --corner ss_cold_fast_passives --samples 0`` (exit 0, 109 s)

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Unit
     - Status
   * - small-signal gm of M1 over the tank's Gmcrit at the bank code nearest 2.40 GHz (transistors)
     - at least 1.35
     - 1.6034
     - 
     - met on the schematic
   * - unity-gain frequency of M1 at its bias, at least 4 f0 (transistors)
     - at least 9.6
     - 15.323
     - GHz
     - met on the schematic
   * - inversion coefficient of M1 at the nominal current (transistors)
     - at most 2
     - 1.2629
     - 
     - met on the schematic
   * - difference of the gate-side and drain-side tank capacitances, C1 and C2 with every parasitic (transistors)
     - at most 5
     - 0.88325
     - %
     - met on the schematic

``signoff sim benches/crossings.toml bank --corner ss_cold_fast_passives --samples 0`` (exit 0, 199 s)

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Unit
     - Status
   * - largest frequency step between neighbouring bank codes, from the small-signal network (transistors)
     - at most 1.6
     - 1.3481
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

``signoff sim benches/crossings.toml dac --corner ss_cold_fast_passives --samples 0`` (exit 0, 5 s)

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Unit
     - Status
   * - core current at DAC code 8 from the 20 uA reference, 1160 uA within 5 % (transistors)
     - at least 1102, at most 1218
     - 1106.8
     - uA
     - met
   * - least step of the core current between neighbouring codes, at least half of the 140 uA LSB (transistors)
     - at least 70
     - 120.08
     - uA
     - met

``signoff sim benches/crossings.toml bias --corner ss_cold_fast_passives --samples 0`` (exit 0, 32 s)

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Unit
     - Status
   * - bias_en to the dummy current staying within 1 % of its final value (transistors)
     - at most 1000
     - 501.38
     - ns
     - met
   * - iref pin voltage with bias_en low, above vss - 50 mV (transistors)
     - at least -50
     - 0.00025488
     - mV
     - met
   * - vdd less the iref pin voltage with bias_en low (transistors)
     - at least 0
     - 1080
     - mV
     - met

``signoff sim benches/crossings.toml buffer --corner ss_cold_fast_passives --samples 0`` (exit 0, 5 s)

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

``signoff sim benches/crossings.toml osc --corner ss_cold_fast_passives --samples 0`` (exit 0, 540 s)

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Unit
     - Status
   * - distance of f0 from 2.40 GHz at the bank code nearest to it (transistors)
     - at most 1
     - 0.15935
     - %
     - met on the schematic
   * - osc_en to 90 % of the final gate amplitude, bias settled beforehand (transistors)
     - at most 150
     - 14.439
     - ns
     - met on the schematic
   * - peak gate amplitude at the nominal DAC code and the bank code of the frequency row (transistors)
     - at least 100, at most 300
     - 176.11
     - mV
     - met on the schematic
   * - magnitude of the frequency change over 1.08 to 1.32 V, divided by 0.24 V (transistors)
     - at most 40
     - 6.0098
     - MHz/V
     - met on the schematic
   * - mean supply current while running, buffer included (transistors)
     - at most 3.2
     - 1.7256
     - mA
     - met on the schematic
   * - LO peak-to-peak swing at the 100 fF load, as a share of the supply (transistors)
     - at least 80
     - 100.35
     - %
     - met on the schematic
   * - bank code 0 above 2.40 GHz, so that extraction and the slow corners keep a code above the target (transistors)
     - at least 0.25
     - 8.225
     - %
     - met on the schematic
   * - bank code 7 below 2.40 GHz, so that the fast corner keeps a code below the target (transistors)
     - at least 0.25
     - 0.91417
     - %
     - met on the schematic

Fast transistors and hot with slow passives (ff, 85 C, 1.32 V, res and cap wcs)
-------------------------------------------------------------------------------

``signoff sim benches/crossings.toml core_op --corner ff_hot_slow_passives --samples 0`` (exit 0, 54 s)

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Unit
     - Status
   * - small-signal gm of M1 over the tank's Gmcrit at the bank code nearest 2.40 GHz (transistors)
     - at least 1.35
     - 1.4693
     - 
     - met on the schematic
   * - unity-gain frequency of M1 at its bias, at least 4 f0 (transistors)
     - at least 9.6
     - 14.071
     - GHz
     - met on the schematic
   * - inversion coefficient of M1 at the nominal current (transistors)
     - at most 2
     - 1.4319
     - 
     - met on the schematic
   * - difference of the gate-side and drain-side tank capacitances, C1 and C2 with every parasitic (transistors)
     - at most 5
     - 0.53056
     - %
     - met on the schematic

``signoff sim benches/crossings.toml bank --corner ff_hot_slow_passives --samples 0`` (exit 0, 167 s)

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Unit
     - Status
   * - largest frequency step between neighbouring bank codes, from the small-signal network (transistors)
     - at most 1.6
     - 1.5275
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

``signoff sim benches/crossings.toml dac --corner ff_hot_slow_passives --samples 0`` (exit 1, 5 s)

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Unit
     - Status
   * - core current at DAC code 8 from the 20 uA reference, 1160 uA within 5 % (transistors)
     - at least 1102, at most 1218
     - 1247.5
     - uA
     - missed
   * - least step of the core current between neighbouring codes, at least half of the 140 uA LSB (transistors)
     - at least 70
     - 136.8
     - uA
     - met

``signoff sim benches/crossings.toml bias --corner ff_hot_slow_passives --samples 0`` (exit 0, 31 s)

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Unit
     - Status
   * - bias_en to the dummy current staying within 1 % of its final value (transistors)
     - at most 1000
     - 279.71
     - ns
     - met
   * - iref pin voltage with bias_en low, above vss - 50 mV (transistors)
     - at least -50
     - 2.6124
     - mV
     - met
   * - vdd less the iref pin voltage with bias_en low (transistors)
     - at least 0
     - 1317.4
     - mV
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

``signoff sim benches/crossings.toml osc --corner ff_hot_slow_passives --samples 0`` (exit 0, 542 s)

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Unit
     - Status
   * - distance of f0 from 2.40 GHz at the bank code nearest to it (transistors)
     - at most 1
     - 0.48255
     - %
     - met on the schematic
   * - osc_en to 90 % of the final gate amplitude, bias settled beforehand (transistors)
     - at most 150
     - 12.207
     - ns
     - met on the schematic
   * - peak gate amplitude at the nominal DAC code and the bank code of the frequency row (transistors)
     - at least 100, at most 300
     - 192.93
     - mV
     - met on the schematic
   * - magnitude of the frequency change over 1.08 to 1.32 V, divided by 0.24 V (transistors)
     - at most 40
     - 24.758
     - MHz/V
     - met on the schematic
   * - mean supply current while running, buffer included (transistors)
     - at most 3.2
     - 2.45
     - mA
     - met on the schematic
   * - LO peak-to-peak swing at the 100 fF load, as a share of the supply (transistors)
     - at least 80
     - 102.4
     - %
     - met on the schematic
   * - bank code 0 above 2.40 GHz, so that extraction and the slow corners keep a code above the target (transistors)
     - at least 0.25
     - 0.56958
     - %
     - met on the schematic
   * - bank code 7 below 2.40 GHz, so that the fast corner keeps a code below the target (transistors)
     - at least 0.25
     - 8.8904
     - %
     - met on the schematic

Ss_hot with every extracted wire resistance of osc_core times 1.32, the high metal corner at 85 C
-------------------------------------------------------------------------------------------------

``WIRE_SCALE=1.32 signoff sim benches/crossings.toml core_op --corner ss_hot --samples 0`` (exit 0, 83 s)

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Unit
     - Status
   * - small-signal gm of M1 over the tank's Gmcrit at the bank code nearest 2.40 GHz (transistors)
     - at least 1.35
     - 1.3975
     - 
     - met on the schematic
   * - unity-gain frequency of M1 at its bias, at least 4 f0 (transistors)
     - at least 9.6
     - 14.07
     - GHz
     - met on the schematic
   * - inversion coefficient of M1 at the nominal current (transistors)
     - at most 2
     - 1.3118
     - 
     - met on the schematic
   * - difference of the gate-side and drain-side tank capacitances, C1 and C2 with every parasitic (transistors)
     - at most 5
     - 0.28153
     - %
     - met on the schematic

``WIRE_SCALE=1.32 signoff sim benches/crossings.toml osc --corner ss_hot --samples 0`` (exit 0, 505 s)

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Unit
     - Status
   * - distance of f0 from 2.40 GHz at the bank code nearest to it (transistors)
     - at most 1
     - 0.31889
     - %
     - met on the schematic
   * - osc_en to 90 % of the final gate amplitude, bias settled beforehand (transistors)
     - at most 150
     - 18.698
     - ns
     - met on the schematic
   * - peak gate amplitude at the nominal DAC code and the bank code of the frequency row (transistors)
     - at least 100, at most 300
     - 170.01
     - mV
     - met on the schematic
   * - magnitude of the frequency change over 1.08 to 1.32 V, divided by 0.24 V (transistors)
     - at most 40
     - 9.7154
     - MHz/V
     - met on the schematic
   * - mean supply current while running, buffer included (transistors)
     - at most 3.2
     - 1.7539
     - mA
     - met on the schematic
   * - LO peak-to-peak swing at the 100 fF load, as a share of the supply (transistors)
     - at least 80
     - 94.55
     - %
     - met on the schematic
   * - bank code 0 above 2.40 GHz, so that extraction and the slow corners keep a code above the target (transistors)
     - at least 0.25
     - 0.47042
     - %
     - met on the schematic
   * - bank code 7 below 2.40 GHz, so that the fast corner keeps a code below the target (transistors)
     - at least 0.25
     - 8.845
     - %
     - met on the schematic
