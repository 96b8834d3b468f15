Design failures
===============

Each entry gives a failure met while designing pavpierce, its cause and the fix. Every figure is from the schematic. Where no bench is named, it came from a trial run of the block alone, outside the project's benches, on the design of that moment.

Cap bank
--------

Newly switched-on unit stayed off for tens of ns
   In the first osc sweep, code 4 read the frequency of code 0. The switch nodes of a unit that turns on sit at vdd and were discharged only through the 41 kohm pull resistors, about 20 ns for unit 2, and the switch conducts only once they fall. NMOS pull-downs (W = 1 um) gated by the unit's bit were added on both switch nodes. They sit at the unit's virtual ground while on, so they cost no Q.

Pull resistor too weak to hold the switch nodes
   With a very weak pull (1 Gohm in a trial circuit), junction leakage lifted the nodes of an on unit and the switch was only half on, so Q fell to 47. The 41 kohm rppd holds the nodes within microvolts.

Step too large at the cap corners
   A 47 fF step at tt grew to 52.7 fF at the wcs corners (bank_cap bench), because the MIM scales and the switch junctions do not, which is 1.69 % of f0. The step was trimmed to 44.4 fF at tt.

Cap bank layout
---------------

These figures are from the drawn bank, extracted with capacitance only (signoff extract, then the bank_leaf deck at tt), unless an entry says otherwise.

Pull resistors missing from the extraction
   An extraction of a GDS straight from Magic found no rppd, and LVS failed with all six pull resistors missing. Magic writes the resistors without EXTBlock (111/0), and its own GDS reader makes a resistor only where EXTBlock covers the poly. scripts/layout.sh now runs scripts/extblock.py after Magic, which covers every resistor's poly with EXTBlock 0.18 um wide (Rppd.d).

Metal2 over every switch strip
   With the generator's Metal2 over every source and drain strip, the extraction put 21.5 fF between a0 and b0 and 85.6 fF between a2 and b2, because each pair of neighbouring strips couples along the whole finger on both metals. The strips now stay on Metal1 and are joined only at their ends, which gives 9.5 fF and 37.9 fF.

Gate ring beside the outer strips
   The generator's gate ring ran 0.18 um from the outermost strips over the full finger and put 4.9 fF between a0 and bank[0]. With metal_spacing 0.6 it stands 0.6 um off, and the figure is 1.9 fF.

Extracted step below the schematic's
   The drawn bank steps by 37.0 to 38.0 fF at tt against 42.6 to 45.8 fF on the schematic (bank_leaf with --schematic), so its span from code 0 to code 7 is 261 fF against 304 fF. Most of the loss is the Metal1 sidewall between the a and b strips of the switches, about 0.15 fF per um of finger, which the schematic cannot see: a trial run of the bank_leaf deck with those capacitors taken out of the extracted netlist gave 41.1 to 43.1 fF. The other switch-node wiring (6.5 to 12.3 fF per node, mostly the bottom plates and the gate fringe) costs at most 2 %. A wider contact-to-gate spacing (gate_to_diffcont of 0.29 to 0.54 um) gained at most 2.5 %, because the junctions grew, and was not kept. This is open: the frequency plan must be checked with the extracted bank, whose MIMs may need to grow.

Wire resistance of the switch nodes
   With parasitics = "rc" (signoff extract, then the bank_leaf deck at ss_hot), the switch-node wiring put 15.6 to 17.8 ohm between each MIM bottom plate and its switch (the effective resistance of Magic's network), and the bank's least Q fell from 79.2 to 8.5. Each via level had one or two cuts of 9 ohm, each strip one Via1, and each strip was fed from one end. Bars with 2 um of Via1 rows and via stacks over the whole bar brought this to 1.0 to 2.2 ohm and the Q to 46.4, because a strip fed from one end still showed about 3 ohm per finger. The switches now have their fingers along y (9, 13 and 17 fingers of 7.11, 9.85 and 15.06 um), every strip is contacted at both ends by Metal2 bars that run out sideways to collectors of stacked via arrays, and the collectors join the bottom plates on Metal5. The paths are 0.27 to 0.87 ohm, the least Q with wire resistance is 60.9 at ss_hot, and cap_bank.toml extracts the bank with parasitics = "rc".

Shorter fingers raise the on-resistance
   At the same total width, the switch's resistance at 2.4 GHz rises as its fingers get shorter: 2.99 ohm with fingers of 28.44 um and 3.10 ohm with 15.06 um for W = 256 um at ss_hot (a trial deck of one switch). The new fingers cost 4 to 7 % of on-resistance, and the bank's least Q with capacitance only fell from 79.2 to 75.5 at ss_hot. The fingers are as long as the capacitor rows allow.

Bars and collectors load the switch nodes
   The first bars and collectors added 2 to 6 fF between a and b and 5 to 10 fF from each node to vss, which raised code 0 by 8 fF and cut the least step by 2.8 % at ss_hot (capacitance only). The strips are now drawn 0.16 um wide (metal_surround 0) and widened to 0.26 um only at their ends and under their own bars, the two bars at each end stand 0.6 um apart, and unit 0's collector is 3 um wide. Between a and b there are now 9.7, 19.1 and 36.1 fF against 9.5, 19.0 and 37.9 fF with the old wiring, code 0 is 2.1 fF higher and the least step 0.7 % smaller.

Via cuts at an inner corner
   A collector drawn as two overlapping rectangles got cuts 0.03 um from its inner corner against the 0.05 um endcap enclosure (M3.c1 to V4.c1), since Magic's grid of cuts does not keep its border there. The via areas are drawn 0.1 um inside the metal.

A wide tap on the guard ring
   A vss tap 1.3 um wide on the switch's guard ring made the ring a wide line for M1.e, and the generator's 0.21 um between the guard ring and the gate ring then failed the 0.22 um rule. The tap is 0.9 um wide, under the rule's 1 um of parallel run.

Tank lines inside the bank
   A third of the bank's wire loss at code 7 (ss_hot, rc) lies in tank_g and tank_d inside the cell, about 0.1 ohm from each pad to each top plate, because a TopMetal2 pad 3.8 um wide holds only one column of TopVia2. A TopMetal1 line 20 um wide under each pad raised the least Q from 60.9 to 61.5 but added about 4 fF from tank_g to ground, and was not kept. In osc_core the coil feeds the pads from the top, so this part must be judged on the parent's extraction.

Bias DAC
--------

Reference current moved with the pin voltage
   With the iref pin on a PMOS node, the bench's NMOS-mirror sink, whose current moves about 5 % per 100 mV on its output, gave a reference error of 10 % across corners. An NMOS clamp (32 um by 1 um) now holds the pin near the sink's own diode voltage.

Self-biased cascode put the pin too low
   A resistor in the reference branch for the cascode bias left the iref pin near 0.15 V at ss_cold. The cascode bias got a branch of its own.

Source devices lost their headroom at some corners
   A cascode bias from a resistor-fed stack, and a Vcas diode with no body effect, spread the source devices' Vsd from 0.15 to 0.33 V across corners. The cascode bias now comes from an NMOS that runs at M1's current density, so it tracks the core's drain voltage.

Cascode gate not grounded at 2.4 GHz
   The output conductance at 2.4 GHz was 1.5 mS. A 5 pF cap_cmim on Vcas and a wider gate switch (Mgo, 20 um) brought it to about 0.3 mS.

Vcas kick when osc_en rises
   The cascode's gate charge pulled the current 3 % low for 200 ns. More Vcas current, the 5 pF on Vcas and a bias copy fed from the filtered line fixed it.

Bias loop ringing at ff_cold
   Feeding the bias copy from the unfiltered gate line rang at ff_cold, with a step of -2.7 % at the hand-over. It moved to the filtered line.

Slow filter bypass
   A 4 um bypass switch slewed the filter too slowly at ss_cold (740 ns to 1 %). It was widened to 16 um.

Gate decoupling raised the noise
   A capacitor on each source gate, or from the summing node to the gates, raised the DAC's drain noise at 2.4 GHz, so both were removed. The DAC's noise at 2.4 GHz is still about 1.9e-22 A2/Hz at tt, which puts its share of the drain noise at 1.54 dB against the 1 dB budget (core_noise, every corner). This is open.

LO buffer
---------

No swing at the slow corners with tied gates
   The first buffer, one AC-coupled inverter self-biased at its trip point, gave 63 % swing at ss_hot and 39 % at ss_cold (buffer bench, 150 mV input), and 53 % at ss_cold in the whole oscillator. Tied gates force VGSn + VSGp = vdd, which leaves almost no overdrive at 1.08 V when VTn + |VTp| is close to vdd. Neither a larger inverter (which broke the 5 fF loading budget first), longer NMOS (33 to 43 %) nor three plain inverters (44 %) fixed it. Stage 1 now couples its two gates separately: a divider from osc_en sets the NMOS gate and the PMOS self-biases through the feedback resistor. Swing is 91 % or more at every corner.

Divider too low
   With gate_n at half of osc_en, stage 1 had a gain of 1.6 at ss_cold and the swing was 26 %. The divider was raised to two thirds.

Two stages were not enough
   The split-gate stage followed by one coupled output inverter gave 57 % at ss_cold, since a self-biased inverter there cannot turn about 270 mV into full swing. A third, DC-coupled stage was added.

Typical current over budget
   A larger stage 1 and output stage drew 954 to 1114 uA at tt. M2 was cut to 3 um and the output stage to 14 and 7 um, for 810 uA.

Input loss from the divider
   The divider and R1 raised the input conductance to 196 uS. R1 was lengthened to 100 um and the divider to 80 and 160 um, for 137 uS.

Too little gain at 2.4 GHz
   In the first single-stage buffer, the inverters (2 um and 4 um) gave 52 % swing at tt (buffer bench). Both inverters were scaled up (16 um and 28 um PMOS).

Supply-dependent loading from the Miller effect
   The buffer's input capacitance moved by 7 to 9 fF over the supply range, through inverter 1's Cgd times its gain. A larger inverter 2, an NMOS length of 0.2 um and Cc near 90 fF brought it to 3.75 fF at tt.

Duty cycle at ss_cold
   Unequal finger widths in the two inverters (7 um against 4 um) gave a duty cycle of 23 % at ss_cold, because VT moves with finger width. The finger widths were matched.

Benches
-------

ngspice vectors are local to their plot
   A loop in core_op kept its counters in vectors, which vanish when op or ac opens a new plot. The counters and results are kept in control variables.

log is the natural logarithm
   In this ngspice, log() is the natural logarithm. The noise bench uses log10().

A less-than sign in let
   ngspice reads a ``<`` in a let expression as a redirection. The decks use ``lt``.

meas does not read a noise plot
   meas refused the noise analysis, and after a noise run the current plot holds the integrated noise. The noise bench reads the middle point of a three-point spectrum from the previous plot.

Two oscillator runs compared too tightly
   The osc bench checks that its two runs settled to the same bias, which shows that a mismatch sample drew the same devices twice. At ff_cold the runs start at different bank codes, whose leakage moved the supply current by 2 ppm, and a tolerance of 1 ppm failed the bench. The tolerance is 100 ppm, far below the effect of a different draw.

A failed margin dropped out of the minimum
   In the buffer bench, a phase margin copied with set from a failed measure became an empty string, and the loop fell out of the minimum unnoticed. Each margin is set to zero before its measure, so a failed loop fails the row.

A vector named c
   In the bank bench, a vector called c collided with the built-in speed of light. It was renamed.
