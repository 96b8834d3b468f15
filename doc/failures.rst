Design failures
===============

Each entry gives a failure met while designing pavpierce, its cause and the fix. Figures are from the schematic unless the section says they come from drawn, extracted cells. Where no bench is named, a figure came from a trial run of the block alone, outside the project's benches, on the design of that moment.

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

Middle bars 0.01 um too wide
   With the middle unit's bars 2.07 um wide, a bar stood 0.23 um from its wide neighbour along a wide run, below the 0.24 um that the wide-line spacing asks on Metal2. The bars were narrowed to 2.06 um, which restores the 0.24 um gap and leaves the step unchanged.

Pierce core and osc_core layout
-------------------------------

These figures are from the drawn cells, extracted by signoff, at tt unless named.

C1 and C2 too large for one MIM
   The kit's MIM generator stops at 30 um a side, and C1 (37 um square) was one device. C1 and C2 became 2 x 2 arrays, and the schematic holds four instances each. The split also lowers each capacitor's series resistance, which the kit's model fixes at 55 mohm a device.

Tank loop resistance of the first Pierce core layout
   The first layout fed each array's Metal5 bottom plate from one edge and returned vss between C1 and C2 over a narrow TopMetal1 band. Extracted with resistance, the loop from the tank ports through C1, C2 and the vss return held about 0.36 ohm against the 0.15 ohm budget. The bottom plates are now fed from TopMetal1 strips above, between and below the two rows of MIMs, joined by TopMetal2 over the whole array, and the top plates (vss) run straight into a TopMetal1 plate over the centre. The loop is 0.13 ohm (0.048 ohm to each array and 0.028 ohm across the vss return, with each array's plates taken together).

TopMetal1 and TopMetal2 wider than 30 um
   A vss plate 35 um wide and tank plates 44 um wide broke the slit rule (Slt.c). The vss plate is 29.8 um wide, and each tank plate has a 3 um slot, shorter than the 50 um run at which TopMetal2's wide spacing would apply.

TopMetal1 beside the MIM
   TopMetal1 leaving a MIM across its edge near a corner broke MIM.e (0.6 um from the MIM). The joins between top plates stay 0.6 um clear of the corners.

TopVia2 missing from the tank strips
   A 1.4 um contact area is too small for Magic to place a TopVia2, so the tank ports were not joined to the plates and LVS failed. The strips grew to 3 um.

Leaf views unreadable by osc_core
   Saving only the top cell left the generated devices without views, so osc_core could not read its leaves. Every script now writes all its cells.

Extraction moved the range down
   With pierce_core and cap_bank drawn, code 0 fell to 2302 MHz at the slow corners (small-signal, core_op), 4.3 % below its target, and the bank's span (7.4 % at ff_cold) fell short of the corner spread (8.1 %). The bank's capacitors grew by 10 % in area and C1 and C2 shrank by 12 %.

Wide-line spacing missed by the kit's deck
   Two 0.5 um Metal2 lines 0.22 um apart over 10 um passed drc, and so did two 2 um lines. The kit's M2.e flags a wide line beside a narrow one but not two wide lines (run_drc.py --table=metaln on a test cell). The project's layout_rules measures the wide-line spacing as the specification states it, and the kit's miss is listed in signoff/pending.

Re-target to 150 mV
-------------------

These figures are from core_op on osc_core extracted with wire resistance, with the redrawn DAC.

Gm margin short at 1000 uA
   With M1 at 200 um and the DAC's base at 26 units (1000 uA at code 8), gm/Gmcrit was 1.345 at ss_hot against the 1.35 floor, because the DAC gives 2 % less at the slow corners (980 uA). The base went to 27 units (1020 uA), which gave 1.361 at ss_hot and 156.6 mV at tt (osc).

Gm margin lost with the hot wires
   At 200 um and 1020 uA, the crossing of ss_hot with every wire resistance of osc_core scaled by 1.32 gave gm/Gmcrit 1.331. M1 went to 220 um in 22 fingers (IC 0.85 at tt), which gives 1.393 at ss_hot, 1.362 at that crossing and an fT of 10.40 GHz at ss_hot against 9.6 GHz. The DAC's dummy followed, at 220 um in five 44 um fingers.

C1 over-trimmed for the wider M1
   C1 was cut from 16.97 to 16.74 um a side to make up for M1's larger gate capacitance, but the drain side then held 30 to 40 fF more than the gate side (1.1 to 1.7 %), so M1's extra capacitance on the gate was smaller than estimated. C1 went back to 16.84 um and C2 from 16.27 to 16.17 um, which keeps their sum and so the frequency range.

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
   A capacitor on each source gate, or from the summing node to the gates, raised the DAC's drain noise at 2.4 GHz, so both were removed. The DAC's noise at 2.4 GHz was still about 1.9e-22 A2/Hz at tt, which put its share of the drain noise at 1.54 dB against the 1 dB budget (core_noise, every corner). This was the first attempt at the core_dac_noise row.

Too many devices for the extracted oscillator
   The binary sources held 435 fingers of 1 um, and Magic extracts one device per finger. The DAC was rebuilt as one row of equal 20 uA units (the reference, the 2-unit base, the 7, 14, 28 and 56 units of the bits and the 2-unit cascode-bias copy), with 20 um fingers for the steering pair and 40 um fingers for the dummy. It extracts as 155 MOS.

Sources pushed out of saturation at ss_cold
   In the first unit-row trial (4 um units, the steering pair in 20 um fingers, DAC alone with the bench's sink and core), the common source node sat at 0.92 V at ss_cold and code 8 gave 1048 uA. The wide cascode fingers and the unit-sized copy that feeds the cascode bias put the node about 60 mV higher than in the first cut. A narrower diode in the cascode bias (Mcb) lowers vcas, so the sources keep 24 mV (ss_hot) and 43 mV (ss_cold) above their saturation voltage.

Reference cascode in triode at ff_cold
   At 1.32 V the units' drains sit about 0.55 V below vdd, while the reference's gate is only about 0.55 V below vdd, so its own cascode (Mrc) cannot stay in saturation. Mrc enters triode, the reference sees 90 mV less drain voltage than the units and code 8 reads 58.7 units instead of 58 (same trial). Mrc was narrowed to 1.1 um, which centres the ratio between 58.1 at ss_cold and 58.7 at ff_cold.

iref pin lifted by a wider clamp
   With the clamp (Mnc) at 32 um, the pin sat at 0.44 to 0.46 V at tt, where the bench's sink gives 20.9 to 21.0 uA, and code 8 reached 1219 uA (trial). Mnc is 26 um in two fingers, which puts the pin at 0.40 V at tt and code 8 at 1112 to 1202 uA over the corners (dac).

Capacitor on the cascodes' common source raised the noise
   Second attempt at core_dac_noise. The idea was to return the sources' noise at 2.4 GHz locally through 2.5 pF of cap_cmim (four 20 um squares) from the common source node x to vdd. At 2.4 GHz the DAC's drain noise is a mean of the sources' and the cascode's channel noise, weighted by the cascode's gm squared and by (2 pi f0 Cx) squared. Without the capacitor, x carries about 0.5 pF, so 64 % of the sources' noise and 32 % of the cascode's reach the drain (an AC transfer run at tt). At tt the sources put 1.15e-22 A2/Hz and the cascode 7.2e-23 into the drain (a .noise breakdown of the core_noise circuit), and 4kT gamma gm is larger for the cascode (gm 9.5 mS) than for the sources (8.4 mS). A large Cx therefore leaves the cascode's full noise, and helps only if the cascode runs below about 4/V of gm/Id, a saturation voltage near 0.45 V, while ss_cold (1.08 V, -40 C) leaves 0.51 V for both devices. With Cx and the longest cascode that the headroom allowed (240 um by 0.5 um, 0.21 V saturation voltage, 34 mV to spare at ss_cold), the cascode's noise at the drain rose to 2.2e-22 A2/Hz. core_noise gave 1.84 dB at tt, 1.82 dB at ss_hot, 1.89 dB at ss_cold and 1.87 dB at ff_cold (schematic). It cost 1600 um2 of MIM and eight MOS, and was dropped.

DAC noise share out of reach
   Third attempt, which was kept. The sources got more of the headroom: the unit went from 4 um to 3 um at 20 uA (a third more current density), and the steering pair from 0.2 um to 0.13 um long, which needs less saturation voltage and puts less gate capacitance on x. At tt the sources' gm fell from 8.4 to 7.4 mS and their saturation voltage rose from 0.234 to 0.260 V. The shorter cascode's noise at the drain fell from 7.2e-23 to 3.3e-23 A2/Hz, while more of the sources' noise passes (1.15e-22 to 1.27e-22), so the DAC's total fell from 1.87e-22 to 1.66e-22. At ss_cold the sources have 0.267 V (43 mV above saturation) and the cascode 0.245 V (84 mV above). core_noise gives 1.330 dB at tt, 1.323 dB at ss_hot, 1.318 dB at ss_cold and 1.362 dB at ff_cold (schematic). The cost is the iref pin: the denser reference lowers vg at ss_cold, where the clamp can only hold the pin at 0.36 V against the sink's 0.43 V diode voltage, so the sink gives 19.1 uA and code 8 1111.9 uA, 0.9 % above the ib_nominal floor. The row stays unmet. To reach 1 dB the DAC may add about 1.15e-22 A2/Hz at tt, beside M1's own 2.3e-22 and the bank's and buffer's 1.8e-23. With gamma near 1.2 for these devices at 2.4 GHz, the device that the drain sees would need a gm of at most 5.8 mS at 1.16 mA (5/V of gm/Id, a saturation voltage near 0.4 V), and the two PMOS of the stack have 0.51 V between them at ss_cold before the drain swing of about 0.17 V.

The entries below belong to the redesign in which iref flows into the pin and an error amplifier holds the units' drain. Unless an entry names a bench, its figures come from trial runs of the schematic DAC with the bench's source and the core at code 8.

Mirrors of the turned-round reference moved with their drain
   An NMOS of 8 um by 1 um moved its current by 5 % per 100 mV of drain voltage, and even 10 um long devices moved by 1.5 %. The on-chip mirror Mnm has its drain on the reference's gate line vg, 0.39 V at the slow corners and 0.74 V at ff, 85 C, 1.32 V, against a pin at 0.24 to 0.36 V, so a plain mirror was 4 % high at the fast, hot, high-supply crossing. Mnm got a cascode Mnk whose gate sits at the pin voltage plus Mnk's gate-source voltage, from a diode stack of one finger of each device (Mkb, Mkd). At the slow corners vg lies near the pin and Mnk passes it as a switch. The reference now lies within -1.6 % and +1.5 % of 20 uA over the corners and crossings.

The bench's source was off by 2 % at the fast, hot corner
   With a plain NMOS mirror and a 16 um by 4 um PMOS mirror, the source's output into a matched diode was 1.7 mV above the reference diode at ff, 85 C, 1.32 V, about 2 %. Both of the source's mirrors are now cascoded, the PMOS one with a wide-swing bias, which keeps it within 0.3 mV (0.3 %) of the reference device everywhere.

Quarter-size bias device
   A bias stack of an 8 um Mkb at 5 uA against the pin's 16 um fingers at 10 uA each put vbk 35 to 60 mV high, because the narrower finger has a higher threshold. Mkb and Mkd are single fingers of the same width and length as the devices they copy, at 10 uA.

Reference never started
   The first cascode bias for Mnk took its current from a PMOS on the filtered gate line, which stays at vdd until the reference conducts, while the reference cannot conduct without that bias. No corner started (bias, transient of the DAC alone). The stack is fed by copies of both amplifier loads, whose sum is the tail current from the pin's mirror.

Narrow diode could not feed a mirror
   Feeding the same stack from a copy of Mbd, the narrow diode of the wide-swing bias, failed at ss_hot: Mbd needs 0.98 V of gate-source voltage there, so its copy entered triode and vbk fell by 90 mV.

Amplifier offset from unequal mirrors
   A load mirror of 2:1 into an output mirror of 1:1 left x 23 to 42 mV below xr. Both output mirrors now have the same ratio.

Loop gain lost where vcas is lowest
   At ss_hot and ss_cold vcas sits at 77 to 84 mV, where the amplifier's output NMOS (Mon) leaves saturation, so the loop gain falls to about 3 and x sits 12 to 20 mV above xr. The units then carry about 1 % less than the reference. Wider, longer and shorter output devices moved this by under 3 mV. A resistor between the amplifier and vcas, with a current sink at vcas to lift the amplifier's output, made the amplifier supply that sink through its output and left x 60 to 90 mV below xr. A source follower in its place adds a second pole near 10 MHz, which needs about 3 pF at the amplifier's output. The offset was kept, and bias prints it as loop_error_mv.

Steering wells on x raised the noise
   With the steering pair's wells on x, vcas has 45 mV more room at ss_cold and the loop keeps more gain, but the wells add their capacitance to x. 0.15 pF at x raised the DAC's share of the drain noise from 1.26 to 1.40 dB (core_noise, tt, schematic with that capacitor added). The wells stay on vdd.

Noise share grew with the wider core
   With M1 at 200 um and 1.0 mA, the first version of this DAC gave 1.39 dB at tt against 1.27 dB for the previous DAC into the same core (core_noise, schematic), because M1's own noise fell with the current. A .noise breakdown showed each base unit putting 2.5e-24 A2/Hz into the drain, against 2.1e-24 for a unit of a bit, whose gate sits behind its switch. The base units got a switch pair of their own (Msb, Mub on bias_en), which brought tt to 1.27 dB.

Wider gate pull-up raised the noise
   Widening Mhd, which pulls Mcd's gate to vdd while the core runs, from 1 um to 4 um doubled its share of the drain noise (4.5e-24 to 9.8e-24 A2/Hz at tt), because the gate node's impedance at 2.4 GHz is set by Mcd's gate capacitance, so more channel conductance means more noise voltage. Mhd is 1 um by 0.26 um.

Hand-over kick on vcas
   When osc_en rises, the charge of Mco's gate lifts vcas by 57 mV, and an amplifier output of 5 uA took about 100 ns to pull it back, so the core current 10 to 30 ns after the move was 2.8 % low at ss_cold (bias). Output mirrors of 2:1 double the pull, and the step is -1.2 % there (-1.5 % on the extracted DAC).

Bias DAC layout
---------------

pSD short of the PMOS gates
   With gate contacts on one side only, the kit's generator placed the n-well tap ring 0.3 um from the channel on the other side, which broke pSD.i on every PMOS and pSD.j on the NMOS. Every device of the DAC but the wide ones is drawn with set_y_to_guard 0.8.

Gate via crowded the drain strips
   The generator's gate via on a 0.5 um finger, and on the gate bar of the two-finger clamp, sat 0.1 um from the source and drain strips (M2.b). The gate pull-ups Mu0 to Mu3 were widened to 1 um, and the clamp's gate bar is reached from below.

Resistors missing from the extraction
   Magic writes rppd without EXTBlock (111/0), so LVS found no resistor. scripts/layout.sh adds EXTBlock over each resistor's body and heads, grown by 0.18 um (scripts/extblock.py, tested in tests/test_extblock.py).

Two landings on one bus
   The row's drains and the cascodes' sources met the x bus at the same height, 0.08 um apart (M2.b). They land 0.8 um apart across the 1.2 um bus.

Stubs short of the generator's strips
   On 1 um devices the generator's Metal2 strip ends about 0.1 um below the diffusion's top, so stubs that started there left notches (57 of M2.b) and left the small devices open in LVS. Stubs start at the device's centre.

Ring taps on a drain
   Ring taps 0.9 um inside a device's edge landed on the first drain strip of the mirror row and of the amplifier's loads, which shorted vdd to vss in LVS. Taps sit on the ring's corner.

Half-size via pads
   Pads of 0.29 um beside the 0.3 um vias left 5 nm notches (M2.b). Every pad matches its via.

Gate via of a 0.5 um device
   A 0.5 um Mhd put the generator's gate via 0.1 um from its strips (M2.b), as on the first layout. Mhd is 1 um by 0.26 um, the same conductance.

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

Model
-----

These figures are from the model bench on osc_core extracted with resistance, beside the drawn leaves, unless an entry says otherwise.

Bessel ratio with n_eff below the transistors
   At tt the Bessel ratio with n_eff = 2.77 gave 157.6 mV where the transistor run gave 186.9 mV, 15.7 % low against the 15 % of model_agreement, and 15.3 % low at ss_hot. M1 sits near IC 1.4, where its transfer curve rises more gently than an exponential, so its fundamental current compresses less than the Bessel ratio assumes. The model now balances the currents on M1's own transfer curve, swept on the drawn pierce_core at the corner, and the Bessel figure is printed beside it. The curve gives 164.8 mV at tt (11.8 % low) and 156.7 mV at ss_hot (10.6 % low).

Held drain under the transistors
   The model balanced the currents on M1's transfer curve, swept with the drain held at its DC point, and kept M1's gds (1.09 mS at tt) in G2 as a fixed loss. It read 164.8 mV at tt against the transistors' 186.8 mV (11.8 % low), and 9.4 to 11.7 % low at ss_hot, ss_cold and ff_cold, which the entry above put down to moderate inversion. The cause was the drain. At a fixed bias current the drain's antiphase swing costs little fundamental at large amplitude, because the mean gate voltage rises to restore Ib, while a fixed loss keeps taking gds V. The model now solves on M1's Id(Vg, Vd) surface, swept over gate and drain in one .dc, with the drain at the network's ratio k and gds taken out of G2. It reads 187.6 mV at tt (0.39 % high) and lies within 1.4 % of the transistors at every corner (model bench, osc_core extracted with wire resistance).

File name taken for a variable
   ``wrdata tank_code$code.txt`` failed with "code.txt: no such variable", because ngspice reads the dot as part of the variable's name. The tank tables are written without an extension.

Complex tank table
   The capacitances divided by omega came out complex, since an .ac plot's frequency vector is complex, and wrdata wrote two columns for each, so the reader refused the table. omega is taken from the real part of the frequency.

A printed value split by a note
   At ff_cold the operating point of DAC code 4 needed gmin stepping, and ngspice's note on stderr landed inside the buffered line "op_id_dac4 = 0.000626205" in the shared log, so the value read as missing and the bench failed. spice_run now keeps stderr apart during the run and appends it to the log afterwards, for every command bench.

Amplitude search ran off the curve
   The current balance doubled its upper bound until the fundamental fell short, and at DAC codes 12 to 15 the doubled swing (about 0.48 V) left the swept gate range, although the answer (265 to 337 mV at tt) lay inside it. The bound now grows by a quarter at a time, and where the next step would leave the curve it is bisected to the widest swing that the curve holds.

C3 at four times its size could not be drawn
   The model's planted fault was first to be C3 drawn at four times its area, which raises Gmcrit and moves the model's amplitude and phase noise. At 18 um a side, C3's bottom plate overlaps C1's Metal5 tongue in pierce_core, which shorts tank_g to tank_d, so the fault would break the circuit rather than move a figure. The fault is C2 drawn at 14.66 um a side instead of 16.66 um (c2_side_slip), which moves Gmcrit and the C1, C2 balance. Patched by hand on a copy and run by core_op at the four corners, core_balance missed at every corner (19.0 to 21.3 % against 5 %).

Gate sweep too short at ff_cold
   At ff_cold the model's amplitude at DAC code 15 (about 349 mV about a mean gate voltage of 0.32 V) needed the gate below the sweep's lower end of -0.027 V, and the bench failed. The gate is swept 0.6 V either side of its operating point instead of 0.5 V.

Benches
-------

Oscillator run too slow on the extracted core
   With osc_core extracted with wire resistance (2201 resistors and 200 MOS), a time point cost 24 ms, against 3.2 ms with capacitance only, because factoring the matrix dominates (27 of 37 s in a 6 ns trial). The osc bench's transient sweep of all eight codes would have taken about 50 minutes a run. The bench now takes each code's frequency from the small-signal network on the same netlist and runs one transient at the chosen code, 98 ns long, which took 12 minutes at tt. An early trial recorded ngspice's KLU solver as slower on an older netlist; that was wrong for this one. The osc bench at tt on the same extracted osc_core (wire resistance, 222 MOS) took 452 s of CPU with Sparse 1.3, ngspice's default, and 146 s with ``.option klu`` in the transient deck, over the same 18,276 time points, with f0 2394.32 and 2394.35 MHz, gate amplitude 186.879 and 186.893 mV and supply current 2.07707 and 2.07708 mA. Every transient deck on osc_core extracted with wire resistance now selects KLU (osc, its mismatch samples, the model bench's transients and system).

KLU lost the small-signal operating point
   With ``.option klu`` in the osc bench's small-signal deck as well, the operating point at tt did not converge and fell back to a transient one, which the bench refuses (osc at tt, osc_core extracted with wire resistance). The small-signal and .noise decks keep Sparse, and only the transient deck selects KLU, whose own operating point converged at tt.

CI over its time with the AC decks on Sparse
   A CI run on a clean clone took 22.9 minutes on 8 cores, against 15. Most of the time went to factoring the RC network in the AC sweeps, 322 complex factorizations a bank code in osc's small-signal pass, core_op, core_small and the model's tank deck, and 962 in the bank deck, whose figures take 20 to 40 s of analysis while a run lasted 230 s. With ``.option klu`` one code of core_op took 4.0 s against 18.6 s, with the same figures to 0.01 %. Those decks now select KLU, the bank deck's sweep has 241 points from 1.8 to 3.0 GHz instead of 481 (the largest step moved from 1.45098 to 1.45111 % at tt), and its unused 2.4 GHz point before each sweep is gone. core_op now takes 20 to 26 s a corner and bank 33 to 42 s (signoff sim, one corner each, eight runs at once). The fault c2_side_slip, which reruns core_op at the four corners one after another, had taken 427 s.

Bank pins as products stalled KLU at ss_cold
   The osc bench's small-signal deck drove each bank pin through a behavioural source, 1.2 times a logic level that alter set. With KLU its operating point fell back to a transient one at ss_cold, and the bench ran the deck again with Sparse (303 s of CPU for the bench). The bank pins of that deck are now plain voltage sources whose level alter sets, and the deck converges with KLU at ss_cold (130 s, the same frequencies to 0.01 MHz). A deck that selects KLU through ``spice_run.run_klu_first`` still runs a Sparse copy if KLU's operating point fails.

Powered-down operating point of the bias deck
   The bias deck began with an operating point at bias_en low. On the redrawn DAC, whose powered-down nodes are held by leakage alone, it failed with 'timestep too small' at ss_cold with KLU in one CI run on a clean clone and at tt with Sparse in the next, and converged elsewhere. More iterations, other gmin settings, node sets from a converged run, a shunt across the source's reference and shunts at every node (rshunt) either failed or passed by chance from value to value. The deck now ramps the supplies from 0 V over 10 ns, so that its transient starts from an all-zero solution, and reads the powered-down pin 30 to 39 ns after the ramp. It converged at the four corners and the three crossings, with the settling times within 1.2 ns of the operating-point deck's. The supply current while powered down was read from that operating point (3.4 to 239 nA in the runs that converged) and is no longer measured, because the leakage-held nodes are still charging 40 ns after the ramp. The deck keeps Sparse, since the leaves are extracted with capacitance only.

Core bench operating point at ss_cold
   The core fed by an ideal current through its coil gave a gate voltage of 6e12 V at ss_cold, since the operating point failed without a message. The deck now sets a node guess and reports no figure from an operating point outside 0.1 to 1 V.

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

Bias deck's powered-down operating point at ff_cold
   With the drawn DAC, the bias bench's first operating point (bias_en low) did not converge at ff_cold, because the powered-down DAC leaves nodes that are held only by leakage, and gmin and source stepping gave up at their default iteration counts. The deck now sets gmin to 1e-15 and allows 500 iterations and 200 source steps.

Oscillator's operating point stalled at ff_cold
   The osc bench drove every pin through a behavioural source equal to v(vdd) times a logic level. On the drawn core at ff_cold the small-signal pass's operating point stalled with that product on the eight steady pins. A pin that never changes is now a linear source (a fixed level, or vdd itself), and only pins that switch during the transient keep the product, so a high input still follows the supply when it moves.

System bench
------------

These figures are from the system bench with osc_core extracted with wire resistance, unless an entry names the schematic or a trial deck.

Sequencer stood still in d_cosim
   In a trial deck of the logic alone, bias_en never rose. ivlng counts Icarus time in the design's time unit, and pavpierce_seq has no timescale, so it ran in units of 1 s and never advanced. The wrapper benches/seq_cosim.sv carries a timescale of 1 ns / 1 ps and is compiled first, so pavpierce_seq takes it over unchanged.

Icarus run twice by one deck
   The first deck ran an operating point and then the transient. Icarus runs once per ngspice run, so the transient found a finished simulation ("This VVP simulation has already run and can not be reused"), d_cosim saw none of its three inputs and outputs, and signoff voided the run. The deck has no operating point of its own, and the transient's initial solution starts from reset.

XSPICE tightened the step control
   With any code model in the circuit, ngspice cuts trtol from 7 to 1. On the schematic at tt the run took 29,942 time points, 28,524 of them after osc_en (5.5 ps a step), and 45 s of CPU, which would have been 15 to 19 minutes on the drawn IP. The deck sets xtrtol to 7 (15,937 points) and reltol to 3e-4 (11,075 points), and the LO swing moved from 104.2 % to 103.4 % of vdd. The drawn IP then took 8,348 points and 309 s at ss_cold.

Sequencer
---------

An empty FLOW_HOME ran the project's own Makefile
   seq_flow.py checked for FLOW_HOME/Makefile, and with FLOW_HOME empty that path is the project's own Makefile, so the flow ran the wrong make and failed after its old results had been deleted. The script refuses an unset, empty or relative FLOW_HOME and one without the ihp-sg13g2 platform, and a pytest covers it.

Corner crossings
----------------

DAC current high at fast transistors, 85 C and 1.32 V
   At the crossing of ff, 85 C and 1.32 V with slow passives, the first drawn DAC gave 1247.5 uA at code 8, 7.5 % above its 1160 uA against the own row's 5 % (dac, make crossings). The iref pin sat 133 mV above the bench sink's diode voltage there, and the reference's cascode was in triode. The DAC was redesigned (iref turned round into a matched NMOS diode, and the units' drain regulated to the reference's), and code 8 now gives 1016.0 to 1026.7 uA at the three crossings against 1020 uA (dac, make crossings).

gm margin short at fast transistors, 85 C and 1.08 V
   With M1 at 220 um and 1020 uA, core_op gives gm/Gmcrit 1.340 at ff, 85 C, 1.08 V with fast passives, against the 1.35 of core_gm_margin, and fT 9.81 GHz there (make crossings). The oscillator there meets every osc row (142.3 mV, start-up 19.8 ns). A wider M1 would lose fT, which is closest to its 9.6 GHz floor at that crossing, so the mend would be more current: a base of 28 units (1040 uA) is estimated from the slope of gm with current to give about 1.36 there, at about 4 mV more amplitude at tt, where amp_target allows 165 mV. It is not made, and the case is listed in signoff/pending.
