Datasheet
=========

pavpierce is a 2.4 GHz single-transistor Pierce LC oscillator on IHP SG13G2, the local-oscillator core of a low-power
IoT radio, with a 2.932 nH coil of Q = 10 off the chip.
Every figure holds with the coil alone across tank_g and tank_d. Capacitance added there (pads, ESD, board) lowers f0, and only the margin of bank code 0 above 2.40 GHz can absorb it.
This file is written by ``scripts/datasheet.py`` and its plots by
``scripts/plots.py`` (``make datasheet``), from the figures of one ``signoff run signoff/pavpierce.toml`` and of
``make amplitude-sweep``. Each row is marked by the kind of its figure: *model* figures
come from the Pierce equations fed by block simulations at the same corner, *extracted* figures from transistor runs on
the drawn layouts (osc_core with its wire resistance, the leaves with capacitance; lo_buffer stays a schematic),
*schematic* figures from the xschem leaves with junction areas and estimated wire loads, *layout* figures from drawn
geometry, and *logic* figures from the sequencer's testbench and flow. Phase noise is an estimate built from ngspice
.noise, not a periodic noise analysis. Corners are tt (1.20 V, 27 C), ss_hot (1.08 V, 85 C, wcs passives), ss_cold
(1.08 V, -40 C, wcs) and ff_cold (1.32 V, -40 C, bcs). A value in bold misses its limit.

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
     - Kind
     - Bench and netlist
   * - distance of f0 from 2.40 GHz at the bank code nearest to it (transistors)
     - at most 1 %
     - 0.0292
     - 0.7129
     - 0.7858
     - 0.1809
     - 
     - extracted
     - osc: osc_core extracted, lo_buffer schematic
   * - osc_en to 90 % of the final gate amplitude, bias settled beforehand (transistors)
     - at most 150 ns
     - 16.23
     - 21.15
     - 14.71
     - 14.12
     - 
     - extracted
     - osc: osc_core extracted, lo_buffer schematic
   * - peak gate amplitude at the nominal DAC code and the bank code of the frequency row (transistors)
     - at least 100, at most 300 mV
     - 157.5
     - 141.2
     - 154.9
     - 165.8
     - 
     - extracted
     - osc: osc_core extracted, lo_buffer schematic
   * - the amplitude row over fixed-seed mismatch samples at the typical corner (transistors)
     - at least 100, at most 300 mV
     - 
     - 
     - 
     - 
     - 147.6 to 165.3
     - extracted
     - osc: osc_core extracted, lo_buffer schematic
   * - phase noise at 1 MHz offset, an estimate built from ngspice .noise (model)
     - at most -108 dBc/Hz
     - -115.3
     - -113.9
     - -116.5
     - -116.7
     - 
     - model
     - model: Pierce equations fed by runs of osc_core and the leaves extracted, lo_buffer schematic
   * - magnitude of the frequency change over 1.08 to 1.32 V, divided by 0.24 V (transistors)
     - at most 40 MHz/V
     - 4.093
     - 5.469
     - 4.952
     - 3.1
     - 
     - extracted
     - osc: osc_core extracted, lo_buffer schematic
   * - mean supply current while running, buffer included (transistors)
     - at most 3.2 mA
     - 1.912
     - 
     - 
     - 
     - 
     - extracted
     - osc: osc_core extracted, lo_buffer schematic
   * - model amplitude against the transistor amplitude at the same corner and codes
     - at most 15 %
     - 3.048
     - 4.933
     - 3.245
     - 2.048
     - 
     - model
     - model: Pierce equations fed by runs of osc_core and the leaves extracted, lo_buffer schematic
   * - LO peak-to-peak swing at the 100 fF load, as a share of the supply (transistors)
     - at least 80 %
     - 103.5
     - 
     - 
     - 
     - 
     - extracted
     - osc: osc_core extracted, lo_buffer schematic
   * - LO swing of the whole IP run by its sequencer from reset, as a share of the supply (transistors and logic)
     - at least 80 %
     - 103.1
     - 88
     - 100.8
     - 102.3
     - 
     - extracted
     - system: osc_core extracted, lo_buffer schematic, pavpierce_seq in Icarus
   * - phase margin of the resistor-feedback loop around the buffer's first inverter (transistors)
     - at least 45 deg
     - 96.47
     - 90.19
     - 95.4
     - 98.98
     - 
     - schematic
     - buffer: lo_buffer schematic
   * - mismatches against the reference model, and unknown outputs after reset
     - at most 0
     - 0
     - 
     - 
     - 
     - 
     - logic
     - seq_sim: pavpierce_seq RTL in Icarus
   * - worst setup slack over the slow and fast corners
     - at least 0 ns
     - 17.03
     - 
     - 
     - 
     - 
     - logic
     - seq_flow: pavpierce_seq routed in the stock OpenROAD flow
   * - worst hold slack over the slow and fast corners
     - at least 0 ns
     - 0.1076
     - 
     - 
     - 
     - 
     - logic
     - seq_flow: pavpierce_seq routed in the stock OpenROAD flow
   * - violations left by the router, and by its checker run afresh
     - at most 0
     - 0
     - 
     - 
     - 
     - 
     - logic
     - seq_flow: pavpierce_seq routed in the stock OpenROAD flow
   * - phase noise at 1 MHz offset at typical (model)
     - at most -114 dBc/Hz (stretch)
     - -115.3
     - 
     - 
     - 
     - 
     - model
     - model: Pierce equations fed by runs of osc_core and the leaves extracted, lo_buffer schematic
   * - sigma of the core current's error at the nominal code before trim (transistors)
     - at most 4 % (stretch)
     - 
     - 
     - 
     - 
     - 1.791
     - extracted
     - dac: bias_dac and pierce_core extracted
   * - peak gate amplitude at the nominal DAC code and the bank code nearest 2.40 GHz, within 10 % of the 150 mV design target (transistors)
     - at least 135, at most 165 mV
     - 157.5
     - 
     - 
     - 
     - 
     - extracted
     - osc: osc_core extracted, lo_buffer schematic
   * - bank code 0 above 2.40 GHz, so that extraction and the slow corners keep a code above the target (transistors)
     - at least 0.25 %
     - 4.527
     - 0.9608
     - 0.8433
     - 8.404
     - 
     - extracted
     - osc: osc_core extracted, lo_buffer schematic
   * - the range_top row over fixed-seed mismatch samples at the typical corner (transistors)
     - at least 0.25 %
     - 
     - 
     - 
     - 
     - 4.508 to 4.535
     - extracted
     - osc: osc_core extracted, lo_buffer schematic
   * - bank code 7 below 2.40 GHz, so that the fast corner keeps a code below the target (transistors)
     - at least 0.25 %
     - 4.88
     - 8.475
     - 8.592
     - 0.8875
     - 
     - extracted
     - osc: osc_core extracted, lo_buffer schematic
   * - the range_bottom row over fixed-seed mismatch samples at the typical corner (transistors)
     - at least 0.25 %
     - 
     - 
     - 
     - 
     - 4.875 to 4.897
     - extracted
     - osc: osc_core extracted, lo_buffer schematic
   * - core current at DAC code 8 from the 20 uA reference, 1020 uA within 5 % (transistors)
     - at least 969, at most 1071 uA
     - 1020
     - 1000
     - 995.4
     - 1032
     - 
     - extracted
     - dac: bias_dac and pierce_core extracted
   * - least step of the core current between neighbouring codes, at least half of the 60 uA LSB (transistors)
     - at least 30 uA
     - 59.78
     - 56.41
     - 57.16
     - 60.49
     - 
     - extracted
     - dac: bias_dac and pierce_core extracted
   * - bias_en to the dummy current staying within 1 % of its final value (transistors)
     - at most 1000 ns
     - 422.6
     - 499.2
     - 509
     - 371.2
     - 
     - extracted
     - bias: bias_dac and pierce_core extracted
   * - iref pin voltage with bias_en low, above vss - 50 mV (transistors)
     - at least -50 mV
     - 13.46
     - 18.66
     - 17.07
     - 10.86
     - 
     - extracted
     - bias: bias_dac and pierce_core extracted
   * - vdd less the iref pin voltage with bias_en low (transistors)
     - at least 0 mV
     - 1187
     - 1061
     - 1063
     - 1309
     - 
     - extracted
     - bias: bias_dac and pierce_core extracted
   * - iref pin less the diode voltage of the source's reference device, running; the pin diode is a copy of that device, whose gm/Id is at most 13.5 /V (ff_cold), so 0.7 mV holds the reference within 1 % (transistors)
     - at least -0.7, at most 0.7 mV
     - 0.06158
     - -0.1133
     - -0.1592
     - 0.1571
     - 
     - extracted
     - bias: bias_dac and pierce_core extracted
   * - phase margin of the loop that holds the units' drain x at the reference's drain xr, opened across the cascode gate switch in both osc_en states (transistors)
     - at least 45 deg
     - 77.31
     - 118.3
     - 86.14
     - 71.71
     - 
     - extracted
     - bias: bias_dac and pierce_core extracted
   * - bias_en to x - xr staying within 5 mV of its final value, inside the sequencer's 1 us wait (transistors)
     - at most 1000 ns
     - 400.8
     - 494.7
     - 551.6
     - 335.5
     - 
     - extracted
     - bias: bias_dac and pierce_core extracted
   * - small-signal gm of M1 over the tank's Gmcrit at the bank code nearest 2.40 GHz (transistors)
     - at least 1.35
     - 1.497
     - 1.39
     - 1.647
     - 1.62
     - 
     - extracted
     - core_op: osc_core extracted, lo_buffer schematic
   * - unity-gain frequency of M1 at its bias, at least 4 f0 (transistors)
     - at least 9.6 GHz
     - 10.73
     - 10.4
     - 11.64
     - 11.07
     - 
     - extracted
     - core_op: osc_core extracted, lo_buffer schematic
   * - inversion coefficient of M1 at the nominal current (transistors)
     - at most 2
     - 0.8509
     - 
     - 
     - 
     - 
     - extracted
     - core_op: osc_core extracted, lo_buffer schematic
   * - difference of the gate-side and drain-side tank capacitances, C1 and C2 with every parasitic (transistors)
     - at most 5 %
     - 0.393
     - 0.1451
     - 0.6075
     - 0.6732
     - 
     - extracted
     - core_op: osc_core extracted, lo_buffer schematic
   * - rise of (1 + gamma) at 2.4 GHz when the DAC is steered into the core and the buffer attached (transistors)
     - at most 1 dB
     - **1.271**
     - **1.268**
     - **1.227**
     - **1.285**
     - 
     - extracted
     - core_noise: the leaves extracted, lo_buffer schematic
   * - largest frequency step between neighbouring bank codes, from the small-signal network (transistors)
     - at most 1.6 %
     - 1.451
     - 1.517
     - 1.518
     - 1.371
     - 
     - extracted
     - bank: cap_bank and osc_core extracted, lo_buffer schematic
   * - least Q of the bank between tank_g and tank_d at 2.4 GHz over codes 1 to 7 (transistors)
     - at least 40
     - 109.3
     - 75.52
     - 91.5
     - 133.2
     - 
     - extracted
     - bank: cap_bank and osc_core extracted, lo_buffer schematic
   * - largest over least step of the bank's differential capacitance between neighbouring codes (transistors)
     - at most 1.1
     - 1.041
     - 1.038
     - 1.037
     - 1.044
     - 
     - extracted
     - bank: cap_bank and osc_core extracted, lo_buffer schematic
   * - LO peak-to-peak swing into 100 fF as a share of the supply, 150 mV at in (transistors)
     - at least 80 %
     - 103.3
     - 90.79
     - 97.93
     - 102.7
     - 
     - schematic
     - buffer: lo_buffer schematic
   * - LO duty cycle at the half-supply crossing, 150 mV at in (transistors)
     - at least 45, at most 55 %
     - 49.97
     - 49.68
     - 49.62
     - 49.72
     - 
     - schematic
     - buffer: lo_buffer schematic
   * - the buffer_duty row over fixed-seed mismatch samples at the typical corner, since the mixer needs it in every sample (transistors)
     - at least 45, at most 55 %
     - 
     - 
     - 
     - 
     - 49.51 to 50.43
     - schematic
     - buffer: lo_buffer schematic
   * - mean supply current of the buffer alone while driving 100 fF at 2.4 GHz (transistors)
     - at most 900 uA
     - 809.5
     - 
     - 
     - 
     - 
     - schematic
     - buffer: lo_buffer schematic
   * - input capacitance at 2.4 GHz at the bias point, the buffer's share of the tank (transistors)
     - at most 60 fF
     - 32.76
     - 30.91
     - 32.89
     - 34.64
     - 
     - schematic
     - buffer: lo_buffer schematic
   * - input capacitance at 1.32 V less that at 1.08 V, at 2.4 GHz (transistors)
     - at most 5 fF
     - 1.548
     - 1.62
     - 1.997
     - 1.665
     - 
     - schematic
     - buffer: lo_buffer schematic
   * - farthest distance from any part of N+ active outside NWell to a contacted substrate tie, worst drawn cell (layout)
     - at most 20 um
     - 8.932
     - 
     - 
     - 
     - 
     - layout
     - layout_rules: every drawn cell's GDS
   * - gaps below the specification's spacing beside a wide line, Metal1 to Metal5 and TopMetal2, over every drawn cell (layout)
     - at most 0
     - 0
     - 
     - 
     - 
     - 
     - layout
     - layout_rules: every drawn cell's GDS

Frequency pushing is read 7 to 15 ns after each supply step, before the bias and the bank's off units settle, so
the settled pushing is larger.

Model at every corner
---------------------

The model bench feeds the Pierce equations from block runs of the extracted osc_core and leaves at each corner, and compares their amplitude with one transistor transient at the same codes. These figures are model figures, except the transistors' amplitude.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - bank code nearest 2.40 GHz in the model's network
     - 3
     - 1
     - 1
     - 6
   * - f0 of the network at that code (MHz)
     - 2404.0
     - 2386.3
     - 2383.5
     - 2407.0
   * - Gmcrit of the network (mS)
     - 10.886
     - 11.006
     - 10.887
     - 10.909
   * - Gmcrit with M1's gds taken out of G2 (mS)
     - 9.659
     - 9.852
     - 9.922
     - 9.712
   * - drain to gate amplitude ratio k of the network
     - 1.063
     - 1.050
     - 1.055
     - 1.081
   * - weak-inversion slope factor n0
     - 1.384
     - 1.248
     - 1.285
     - 1.495
   * - n_eff = Ib / (gm UT)
     - 2.419
     - 2.109
     - 2.751
     - 2.904
   * - UT (mV)
     - 25.86
     - 30.86
     - 20.09
     - 20.09
   * - Icrit = Gmcrit n_eff UT (uA)
     - 681.1
     - 716.5
     - 601.8
     - 636.5
   * - chi at the model's amplitude
     - 1.673
     - 1.541
     - 1.803
     - 1.807
   * - effective tank Q
     - 8.37
     - 8.33
     - 8.43
     - 8.35
   * - gamma_eq with the DAC and buffer attached
     - 1.436
     - 1.419
     - 1.421
     - 1.454
   * - DAC's share of the drain noise (dB)
     - 1.37
     - 1.34
     - 1.28
     - 1.40
   * - gate amplitude, model on M1's Id(Vg, Vd) surface (mV)
     - 162.2
     - 148.1
     - 159.8
     - 169.1
   * - gate amplitude, Bessel ratio with n_eff (mV)
     - 135.4
     - 122.7
     - 139.9
     - 143.9
   * - gate amplitude, transistors (mV)
     - 157.4
     - 141.2
     - 154.8
     - 165.7
   * - model against transistors (%)
     - +3.05
     - +4.93
     - +3.24
     - +2.05
   * - phase noise at 1 MHz (dBc/Hz)
     - -115.3
     - -113.9
     - -116.5
     - -116.7
   * - FoM with the core's power, DAC current times vdd (dBc/Hz)
     - -182.1
     - -181.1
     - -183.7
     - -183.0
   * - FoM with the running supply current times vdd (dBc/Hz)
     - -179.4
     - -179.2
     - -181.7
     - -179.6
   * - bench CPU time (s)
     - 89
     - 64
     - 87
     - 79

DAC code at tt
--------------

The specification's rows hold at code 8, and codes 7 to 15 are characterised at tt. The oscillator can fail to start at the lowest codes. A radio that needs more phase-noise margin can run a higher DAC code. The transistor figures come from transients of the extracted osc_core at the bank code nearest 2.40 GHz (model bench, code 8 in the signoff run, the others from ``make amplitude-sweep``), and phase noise and FoM from the model with each code's own drain noise.

.. list-table::
   :header-rows: 1

   * - Figure
     - code 7
     - code 8
     - code 10
     - code 12
     - code 15
   * - core current, DAC output (uA)
     - 960
     - 1020
     - 1139
     - 1259
     - 1437
   * - gate amplitude, transistors (mV)
     - 144.9
     - 157.4
     - 181.3
     - 203.9
     - 234.9
   * - gate amplitude, model (mV)
     - 149.5
     - 162.2
     - 186.9
     - 210.6
     - 244.1
   * - running supply current, buffer included (mA)
     - 1.855
     - 1.911
     - 2.023
     - 2.136
     - 2.305
   * - phase noise at 1 MHz, model (dBc/Hz)
     - -114.6
     - -115.3
     - -116.6
     - -117.6
     - -118.9
   * - FoM with the core's power (dBc/Hz)
     - -181.6
     - -182.1
     - -182.8
     - -183.4
     - -184.2
   * - FoM with the running supply current (dBc/Hz)
     - -178.8
     - -179.4
     - -180.3
     - -181.2
     - -182.1

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Kind
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - tank_g, tank_d
     - analog
     - coil terminals, the gate and the drain of M1. Every figure holds with the coil alone across tank_g and tank_d. Capacitance added there (pads, ESD, board) lowers f0, and only the margin of bank code 0 above 2.40 GHz can absorb it.
   * - iref
     - analog in
     - 20 uA sourced into the pin by the radio's bias block, which ends in an on-chip NMOS diode
   * - bias_en
     - digital in
     - powers the reference, filter and DAC, whose current flows into a dummy
   * - osc_en
     - digital in
     - steers the settled current into the core and enables the buffer
   * - dac[3:0]
     - digital in
     - core current in steps of 60 uA over a 540 uA base, nominal code 8 (1020 uA). The specification's rows hold at code 8, and codes 7 to 15 are characterised at tt. The oscillator can fail to start at the lowest codes.
   * - bank[2:0]
     - digital in
     - coarse tuning, a larger code lowers f0 by about 1.5 % a step
   * - lo
     - digital out
     - rail-to-rail LO into the 100 fF mixer load

Modes and sequence
------------------

.. list-table::
   :header-rows: 1

   * - Mode
     - bias_en
     - osc_en
     - Behaviour
   * - off
     - 0
     - 0
     - gate line at vdd, cascode bias and iref pin held at vss, leakage only
   * - bias
     - 1
     - 0
     - the DAC current flows into the dummy while the filter settles through its bypass
   * - run
     - 1
     - 1
     - bypass open, current steered into the core, buffer enabled
   * - stop
     - 1
     - 0
     - current back to the dummy, the tank decays

The sequencer pavpierce_seq runs on the 32 MHz reference clock with an asynchronous active-low reset. When run is
asserted it raises bias_en at the next edge, osc_en 32 cycles later (1000 ns, against the bias bench's
slowest settling of 509.0 ns) and ready 5 cycles after that (156 ns, against the start-up row's
150 ns). When run falls, osc_en and ready fall at the next edge and bias_en one cycle later.

Drawn blocks
------------

Each drawn cell is signed off alone by ``signoff run signoff/CELL.toml`` (kind analog), with one row on its extracted netlist at the four corners.

.. list-table::
   :header-rows: 1

   * - Cell
     - Verdict
     - DRC
     - LVS
     - Row
     - Limit
     - Worst
     - Area (um2)
   * - osc_core
     - PASS
     - pass
     - pass
     - distance from 2.40 GHz of the drawn core's small-signal oscillation at the nominal DAC code and the bank code nearest it, with the coil and the LO buffer's measured input load (extracted)
     - at most 1 %
     - 0.6179
     - 30491
   * - pierce_core
     - PASS
     - pass
     - pass
     - transconductance of the drawn core at 1.02 mA and 2.4 GHz, from its two-port Y (extracted)
     - at least 14 mS
     - 16.01
     - 5813
   * - cap_bank
     - PASS
     - pass
     - pass
     - least Q of the drawn bank between tank_g and tank_d at 2.4 GHz over codes 1 to 7 (extracted)
     - at least 40
     - 60.87
     - 8179
   * - bias_dac
     - PASS
     - pass
     - pass
     - core current of the drawn DAC at code 8 into the core's drain voltage, 1020 uA within 5 % (extracted)
     - at least 969, at most 1071 uA
     - 995.4
     - 10989

Porting note, in short
----------------------

pavpierce takes its bias from the Bessel ratio Ib = Icrit x I0(x) / (2 I1(x)), with Icrit = Gmcrit n UT and x = V / (n UT), as in "Low-power radio design for the IoT", Exercise 10, Problem 1. The worked example assumes a device in weak inversion with a slope factor n = 1.3, a noise factor gamma = 1.2 and UT = 25.87 mV. In sg13_lv at 2.4 GHz the weak-inversion slope factor n0 is close to the example's (1.25 to 1.49), but M1 is biased at an inversion coefficient of 0.85, where n_eff = Ib / (gm UT) is 2.1 to 2.9 and replaces n. M1 alone has a gamma near 0.8, while the drain noise with the DAC and buffer attached gives a gamma_eq near 1.4. UT holds at 27 C only, and the tank's effective Q is 8.3 to 8.4 against the coil's 10. The sections below give each figure per corner, and why M1 does not sit in weak inversion.

Every figure below comes from the model bench (``signoff sim signoff/pavpierce.toml model --corner CORNER``) on osc_core extracted with wire resistance, beside the drawn pierce_core, cap_bank and bias_dac and the lo_buffer schematic, unless the text names another bench. The figures are those of the model bench in the CI run of the README's results (`signoff run`). These are model figures, except the transistors' amplitude, which is extracted. The slope factor n0 is read from the bench's .dc sweep of the drawn pierce_core at the operating drain voltage, as the least value of 1 / (UT dln(Id)/dVg) where the drain current lies between 1e-5 and 1e-3 of the bias current (IC of about 1e-5 to 1e-3).

The whole note is doc/porting.rst.

Curves
------

.. figure:: plots/bank_tuning.png

   Small-signal oscillation frequency against bank code at each corner, from the osc bench's small-signal pass (extracted osc_core).

.. figure:: plots/startup_tt.png

   Gate voltage and LO output from osc_en at tt, from the osc bench's transient (extracted osc_core).

.. figure:: plots/amplitude_code.png

   Peak gate amplitude against DAC code at tt: the model on M1's own Id(Vg, Vd) surface (model bench) and the transistors' transient at codes 7, 8, 10, 12 and 15 (make amplitude-sweep), both on the extracted osc_core.

.. figure:: plots/phase_noise.png

   Phase noise against offset at each corner from the model (model bench), an estimate built from ngspice .noise and the Pierce equations, not a periodic noise analysis.

.. figure:: plots/osc_core_layout.png

   osc_core as drawn: pierce_core under the coil terminals, cap_bank below it and bias_dac at the bottom.

Checks skipped, waived or unmet
-------------------------------

The run's verdict was OPEN. Only SIGNOFF PASS signs the IP off.

- Check logic did not apply: no Liberty is given, and [[spec]] rows judge the model: pavpierce is an LC oscillator with no library cells; its [[spec]] rows judge transistor benches, the behavioural model and the sequencer's bench and flow.
- Check liberty did not apply: no Liberty is given, and [[spec]] rows judge the model: pavpierce is an LC oscillator with no library cells; its [[spec]] rows judge transistor benches, the behavioural model and the sequencer's bench and flow.
- Check arcs did not apply: no Liberty is given, and [[spec]] rows judge the model: pavpierce is an LC oscillator with no library cells; its [[spec]] rows judge transistor benches, the behavioural model and the sequencer's bench and flow.
- Check reference did not apply: no Liberty is given, and [[spec]] rows judge the model: pavpierce is an LC oscillator with no library cells; its [[spec]] rows judge transistor benches, the behavioural model and the sequencer's bench and flow.
- spec: core_dac_noise fail: 1.28475 dB (at most 1) at ff_cold; 4 values from 1.227 to 1.2848, 4 outside
- spec, note: lo_buffer: simulated from the SPICE netlist, with no layout extracted
- spec, note: supply_current: the specification bounds the supply current at the typical corner only
- spec, note: lo_output_typ: the whole circuit's function at the typical corner alone, beside the every-corner row lo_output
- spec, note: sg13g2_buf_1, lo_buffer: simulated from the SPICE netlist, with no layout extracted
- spec, note: sequencer_bench: the logic bench runs in Icarus, where no process corner applies
- spec, note: sequencer_setup_slack: the flow script times its own slow and fast corners with a 5 % derate
- spec, note: sequencer_hold_slack: the flow script times its own slow and fast corners with a 5 % derate
- spec, note: sequencer_routing: the routed database is the same at every corner
- spec, note: stretch row phase_noise_typ, met on the schematic: -115.349 dBc/Hz (at most -114) at tt
- spec, note: stretch row dac_mismatch, met: 1.790755 % (at most 4) at tt, sigma of 30 samples
- spec, note: amp_target: the design targets 150 mV at the typical corner; the specification's amplitude row holds the other corners
- spec, note: core_inversion: the inversion level is budgeted at the typical corner, where the sEKV specific current of 708 nA per square applies
- spec, note: buffer_current: the buffer's current is budgeted at the typical corner, as the supply current row is
- spec, note: lu_b_reach: the reach is drawn geometry and is the same at every corner, so it is measured once
- spec, note: wide_metal: the gaps are drawn geometry and are the same at every corner, so they are measured once
- spec, note: commands that simulate no corner: seq_sim (the sequencer's testbench runs in Icarus, where no process, supply or temperature corner applies), seq_flow (the flow times the routed sequencer at the standard cells' own slow and fast corners with a 5 % derate, whatever the analog corner), layout_rules (it measures drawn geometry, which no process, supply or temperature corner changes)
- spec, note: the project's own commands, whose figures are taken as printed: osc, model, seq_sim, seq_flow, bias, core_op, core_noise, layout_rules
- Check rebuilt did not apply: no [[rebuilt]] view is listed.
- Check goals did not apply: no [[goal]] has a bound.

Open items of ``signoff/pending``, each with its reason:

- ``pavpierce:spec:core_dac_noise``: 1.28 to 1.40 dB at every corner on the extracted osc_core as the model bench reads it (worst 1.400 dB at ff_cold), and 1.23 to 1.28 dB on the extracted leaves in core_noise, the row's bench (worst 1.285 dB at ff_cold), against 1 dB, after three recorded attempts (doc/failures.rst, Bias DAC), and the redesigned DAC did not raise it: the DAC, bank and buffer add 1.68e-22 A2/Hz at 2.4 GHz to M1's own 2.16e-22 (core_noise, tt, extracted leaves), and 1 dB would need about 0.4 V of saturation voltage in the device that the drain sees, while the two PMOS of the stack have about 0.5 V between them at ss_cold; out of reach in this architecture
- ``crossing_gm_margin``: core_op gives gm/Gmcrit 1.340 at ff, 85 C, 1.08 V with fast passives against the own row core_gm_margin's 1.35 (make crossings, osc_core extracted with wire resistance); the oscillator there meets every osc row (142.3 mV, start-up 19.8 ns); a wider M1 would lose fT, 9.81 GHz there, so the mend is more current (a base of 28 units, about 1.36 estimated), not made yet
- ``layout_lu_b``: tool: the kit's KLayout deck keeps as LU.b only the N+ active in PWell that does not interact with the ties grown by 20 um, so it leaves out an N+ area of which one part lies within 20 um of a tie and another beyond (a 40 um NMOS strip tied at one end passes it, although its far 20 um lies out of reach); the own bench layout_rules measures every part of N+ active outside NWell against the contacted ties, and its row lu_b_reach holds the farthest to 20 um
- ``layout_wide_metal``: tool: the kit's deck, which signoff's drc runs, misses the spacing between two wide lines: its M2.e passes two 2 um Metal2 lines 0.22 um apart over 10 um while it flags a 2 um and a 0.3 um line at the same gap (run_drc.py --table=metaln on a test cell), so a wide line drawn 0.22 um from a wide neighbour passes drc; the own bench layout_rules measures the wide-line spacing as the specification states it (0.22, 0.24, 0.6 and 5 um) and its row wide_metal stands in
- ``varactor_tune``: the fine varactor tune follows once the specification is met
- ``cross_coupled``: the complementary cross-coupled variant follows once the specification is met
