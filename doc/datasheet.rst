Datasheet
=========

This file is written by ``scripts/datasheet.py`` from the figures of one ``signoff run signoff/pavpierce.toml``. Every figure
below is from the schematic: xschem leaves netlisted into SPICE, with junction areas and the estimated wire loads of the top
level. No figure is from an extracted layout or from the model yet, and a row with no bench yet is not listed. Corners are tt
(1.20 V, 27 C), ss_hot (1.08 V, 85 C, wcs passives), ss_cold (1.08 V, -40 C, wcs) and ff_cold (1.32 V, -40 C, bcs). A
value in bold misses its limit.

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
   * - distance of f0 from 2.40 GHz at the bank code nearest to it (transistors)
     - at most 1 %
     - 0.03046
     - 0.4638
     - 0.3839
     - 0.4056
     - 
   * - osc_en to 90 % of the final gate amplitude, bias settled beforehand (transistors)
     - at most 150 ns
     - 16.02
     - 20.48
     - 15.17
     - 12.37
     - 
   * - peak gate amplitude at the nominal DAC code and the bank code of the frequency row (transistors)
     - at least 100, at most 300 mV
     - 181.9
     - 175
     - 183.7
     - 191.4
     - 
   * - the amplitude row over fixed-seed mismatch samples at the typical corner (transistors)
     - at least 100, at most 300 mV
     - 
     - 
     - 
     - 
     - 170.6 to 183.6
   * - magnitude of the frequency change over 1.08 to 1.32 V, divided by 0.24 V (transistors)
     - at most 40 MHz/V
     - 22.46
     - 19.37
     - 18.13
     - 25.75
     - 
   * - mean supply current while running, buffer included (transistors)
     - at most 3.2 mA
     - 2.078
     - 
     - 
     - 
     - 
   * - LO peak-to-peak swing at the 100 fF load, as a share of the supply (transistors)
     - at least 80 %
     - 103.8
     - 
     - 
     - 
     - 
   * - phase margin of the resistor-feedback loop around the buffer's first inverter (transistors)
     - at least 45 deg
     - 96.47
     - 90.19
     - 95.4
     - 98.98
     - 
   * - sigma of the core current's error at the nominal code before trim (transistors)
     - at most 4 % (stretch)
     - 
     - 
     - 
     - 
     - 2.581
   * - core current at DAC code 8 from the 20 uA reference, 1160 uA within 5 % (transistors)
     - at least 1102, at most 1218 uA
     - 1179
     - 1153
     - 1117
     - 1195
     - 
   * - least step of the core current between neighbouring codes, at least half an LSB (transistors)
     - at least 72 uA
     - 140.7
     - 110.8
     - 110.8
     - 145.3
     - 
   * - bias_en to the dummy current staying within 1 % of its final value (transistors)
     - at most 1000 ns
     - 289.5
     - 506.8
     - 610.6
     - 383.2
     - 
   * - iref pin voltage with bias_en low, above vss - 50 mV (transistors)
     - at least -50 mV
     - 0.04789
     - 0.1698
     - 0.0001185
     - 0.004632
     - 
   * - vdd less the iref pin voltage with bias_en low (transistors)
     - at least 0 mV
     - 1200
     - 1080
     - 1080
     - 1320
     - 
   * - small-signal gm of M1 over the tank's Gmcrit at the bank code nearest 2.40 GHz (transistors)
     - at least 1.35
     - 1.48
     - 1.413
     - 1.637
     - 1.606
     - 
   * - unity-gain frequency of M1 at its bias, at least 4 f0 (transistors)
     - at least 9.6 GHz
     - 14.43
     - 14.27
     - 15.15
     - 14.49
     - 
   * - inversion coefficient of M1 at the nominal current (transistors)
     - at most 2
     - 1.353
     - 
     - 
     - 
     - 
   * - difference of the gate-side and drain-side tank capacitances, C1 and C2 with every parasitic (transistors)
     - at most 5 %
     - 0.7353
     - 0.655
     - 1.072
     - 0.8744
     - 
   * - rise of (1 + gamma) at 2.4 GHz when the DAC is steered into the core and the buffer attached (transistors)
     - at most 1 dB
     - **1.545**
     - **1.541**
     - **1.538**
     - **1.572**
     - 
   * - largest frequency step between neighbouring bank codes, from the small-signal network (transistors)
     - at most 1.6 %
     - 1.548
     - 1.583
     - 1.584
     - 1.501
     - 
   * - least Q of the bank between tank_g and tank_d at 2.4 GHz over codes 1 to 7 (transistors)
     - at least 40
     - 91.23
     - 70.49
     - 80.25
     - 90.11
     - 
   * - largest over least step of the bank's differential capacitance between neighbouring codes (transistors)
     - at most 1.1
     - 1.013
     - 1.011
     - 1.01
     - 1.017
     - 
   * - LO peak-to-peak swing into 100 fF as a share of the supply, 150 mV at in (transistors)
     - at least 80 %
     - 103.3
     - 90.79
     - 97.93
     - 102.7
     - 
   * - LO duty cycle at the half-supply crossing, 150 mV at in (transistors)
     - at least 45, at most 55 %
     - 49.97
     - 49.68
     - 49.62
     - 49.72
     - 
   * - mean supply current of the buffer alone while driving 100 fF at 2.4 GHz (transistors)
     - at most 900 uA
     - 809.5
     - 
     - 
     - 
     - 
   * - input capacitance at 2.4 GHz at the bias point, the buffer's share of the tank (transistors)
     - at most 60 fF
     - 32.76
     - 30.91
     - 32.89
     - 34.64
     - 
   * - input capacitance at 1.32 V less that at 1.08 V, at 2.4 GHz (transistors)
     - at most 5 fF
     - 1.548
     - 1.62
     - 1.997
     - 1.665
     - 

Curves
------

.. figure:: plots/bank_tuning.png

   Frequency against bank code at each corner, from the osc bench's sweep (schematic).

.. figure:: plots/startup_tt.png

   Gate voltage and LO output from osc_en at tt, from the osc bench's restart run (schematic).
