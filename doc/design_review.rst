Design review
=============

The plan of pavpierce was reviewed against its specification before design work began, by working concrete cases through it at the worst corner with real loads and parasitics. Each finding below was shown with a failing case, and the plan carries its fix. The second group was found by a later reading of the plan. A test or run marked *not built yet* covers a part that does not exist yet, and the finding stays open on the pending list until it does.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - Sized by the weak-inversion Bessel law with n = 1.22 while M1 sits at IC 3.6 to 5, gm is only 1.1 to 1.2 times Gmcrit at tt and 0.98 to 1.14 at ss_hot, so the amplitude falls to 50 to 113 mV or the core does not start.
     - Breaks amplitude, start-up and model agreement
     - M1 at IC 2 or less at tt (W/L 1230), fT at least 4 f0, the nominal code chosen with n_eff = Ib/(gm UT) from M1's operating point, gm at least 1.35 Gmcrit at ss_hot.
     - core_op bench, rows core_gm_margin and core_ft at every corner and core_inversion at tt; osc at every corner. model bench, row model_agreement at every corner; tests/test_model.py runs the model on a tabulated sEKV device at IC 0.1, 1 and 4, where it agrees with the Bessel ratio only with n_eff.
   * - DR-2
     - The DAC's PMOS output injects noise at 2.4 GHz into tank_d comparable to M1's own, which moves the ss_hot phase-noise estimate from -112.3 to -108.6 dBc/Hz.
     - Removes the phase-noise margin
     - Gamma-equivalent taken from .noise of the core with the DAC steered into it and the buffer attached, the DAC's share held to 1 dB, and the source devices given most of the headroom.
     - core_noise bench, row core_dac_noise at every corner. model bench, which takes gamma_eq from the same .noise on osc_core and prints dac_noise_db and pn_1mhz_dbc at every corner.
   * - DR-3
     - At an 8 ps step Gear-2 reads 2.4 GHz 0.48 % low and trapezoidal integration 0.12 % low, so a reported 0.9 % error can be 1.4 %.
     - Hides a frequency miss
     - Trapezoidal integration at a step of 4 ps at most, and the transient budget counted in time points.
     - tests/test_ring.py (an ideal 2.932 nH and 1.500 pF ring reads 2.4000 GHz within 0.05 %, and half the step moves it by less than 0.05 %); the osc bench at tt read 2399.27 MHz at 4 ps and 2399.81 MHz at 2 ps (``make osc-half-step``, schematic), 0.022 % apart.
   * - DR-4
     - The Pierce runs near the series resonance of the coil with Ct, and higher still with C3, so closed forms put the plan off-centre; a binary bank spanning 5.5 % has a first step of 1.74 %.
     - Removes the frequency margin at the corners
     - Ct found from the full small-signal network, a bank LSB of about 1.5 % of f0 with no step above 1.6 %, tt on code 3.
     - bank bench, rows bank_step (largest step at most 1.6 %) and bank_q at every corner; osc frequency row at every corner.
   * - DR-5
     - Waiting for a 200 kHz filter from reset makes the system transient 12 to 19 times too long for the CPU budget.
     - Misses the CI time, risks a time-out
     - The filter's rppd is bypassed while osc_en is low, so the gate line settles through the reference diode and osc_en opens onto a charged filter.
     - bias bench, row bias_settling (at most 1 us) at every corner; every bench prints its CPU time. The system bench runs from reset at every corner with no step cap below 2 ns while the bias settles and prints its time points and CPU time (6,588 to 12,101 points, 63 to 128 s on the extracted osc_core with KLU, CI run), and pavpierce_seq's SETTLE of 32 cycles (1.0 us) covers the bias bench's slowest settling and the regulation loop's start-up.
   * - DR-6
     - An ideal 20 uA sink with the iref branch open drives the pin far below ground and can stop the run.
     - Breaks a bench
     - The benches feed iref from a transistor mirror with 0.5 pF on the pin. Since iref was turned round (DR-18), the mirror sources 20 uA into the pin, which an on-chip switch holds at vss while bias_en is low, so the mirror's output saturates there.
     - bias bench, rows iref_off_low and iref_off_high (V(iref) with bias_en low between vss - 50 mV and vdd, read after the supplies' ramp) at every corner.
   * - DR-7
     - signoff fails a figure that meets a lone maximum only by being negative, so a signed frequency error or pushing slope fails while within limits.
     - False CI failures
     - f0_error_pct, amp_error_pct and push_mhz_per_v are magnitudes, and the signed values are printed as f0_offset_pct and push_signed_mhz_per_v.
     - tests/test_waveform.py (known signals of both signs give positive error figures).
   * - DR-8
     - 12 fF of tank change over the supply range gives 40.4 MHz/V, exactly the limit.
     - No pushing margin
     - At most 8 fF of tank-referred change (27 MHz/V), counting C1 and C2 changes at a quarter weight.
     - osc push_mhz_per_v at every corner; buffer_load_change in the buffer bench.
   * - DR-9
     - At the wcs corner bank code 3 sits at 2.32 GHz, where Gmcrit is 9.6 % higher, so a model bench with a fixed code may not oscillate.
     - Breaks the model rows at ss_hot
     - The model bench picks the code whose small-signal resonance lies nearest 2.40 GHz and fails loudly if the transistor run does not oscillate.
     - core_op already picks its code so. The model bench picks its code from the model's own network solution with the coil, prints bank_code and amp_tran_mv, and exits non-zero when the transient does not oscillate or settle.
   * - DR-10
     - The core, bank and DAC are drawn as three separate cells with estimated capacitors between them, so the tank lines are never extracted. Lines of 0.5 ohm from each coil terminal to the core and bank raise tank loss and Gmcrit by 23 %, and the ss_hot gm margin falls from 1.35 to 1.10, while every row still passes on a netlist without them.
     - Hides a start-up and amplitude miss after layout
     - The layout must hold a parent cell that places and wires pierce_core, cap_bank and bias_dac up to the coil terminals; DRC, LVS and extraction run on that parent, the tank lines' resistance is extracted, and the transistor rows run on its netlist.
     - osc_core (layout/osc_core.tcl) places the three leaves and draws the tank lines to the coil terminals; signoff/osc_core.toml extracts it with resistance, and the osc and core_op benches run on that netlist at every corner.
   * - DR-11
     - The own measurement of LU.b and the wide-metal spacing rules was dropped in favour of the kit's deck, so an N+ area 25 um from a substrate tie that the deck run misses ships with zero DRC errors.
     - Ships a latch-up fault
     - A script of the project's own measures both rules on the finished layout geometry (every N+ area outside a well within 20 um of a substrate tie; 0.22 um beside Metal1 wider than 0.3 um, 0.24 um beside Metal2 to Metal5 wider than 0.39 um over a run above 1 um, 0.6 um where width and run pass 10 um, 5 um beside TopMetal2 wider than 5 um over a run above 50 um), fails on a violation or a missing input, and runs in CI.
     - scripts/layout_rules.py, run as the bench layout_rules on every drawn cell in CI, rows lu_b_reach and wide_metal (see DR-17).

Changes after the review
------------------------

The plan's buffer was changed after simulation showed it failing, and the change is recorded here with its own case. It has not had an independent review yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-12
     - A single AC-coupled inverter self-biased at its trip point has VGSn + VSGp = vdd. At 1.08 V and the ss corners, VTn + |VTp| is close to vdd, so the LO swing at a 150 mV input was 63 % at ss_hot and 39 % at ss_cold (buffer bench), and 53 % at ss_cold in the whole oscillator.
     - Breaks lo_output at the slow corners
     - Stage 1 couples its NMOS and PMOS gates separately. The NMOS gate is biased by a divider from osc_en, which also powers the stage down, and the PMOS self-biases through the feedback resistor. A second AC-coupled, self-biased inverter and a DC-coupled output stage follow. Note that the stage's current now follows the high level of osc_en, and that osc_en sources about 10 uA into the divider.
     - buffer bench, rows buffer_swing, buffer_duty, buffer_load, buffer_load_change and buffer_stability (both feedback loops) at every corner; osc lo_swing_pct.

Review of the first cut and the layout plan
-------------------------------------------

The first cut was read against its netlists, the typical transient and the bank sweeps at four corners, and the revised frequency, layout and corner plan was then read against the specification with the first cut's figures. Each finding was checked against the kit's files or signoff's behaviour, and the plan carries its fix.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-13
     - On the schematic, code 0 reaches only 2411 MHz (+0.46 %) at the slow corners and code 7 only 2379 MHz (-0.88 %) at ff_cold. Extraction adds wiring capacitance and moves every corner down, so the slow corners fall off the top of the range.
     - Breaks frequency at the slow corners once extracted
     - The range is centred on the extracted core: C1 and C2 are trimmed after cap_bank is drawn and extracted, so that code 0 lies at least 0.25 % above 2.40 GHz at every corner and code 7 at least 0.25 % below it, with no step above 1.6 %.
     - osc rows range_top and range_bottom at every corner and range_top_mismatch and range_bottom_mismatch over 8 samples; bank row bank_step.
   * - DR-14
     - Magic extracts one device per gate finger, and the first cut's 850 fingers would make one osc run about 25 minutes.
     - Breaks the 30 minute CI aim
     - Wide fingers (10 um in M1, longer in DC-gated switches), the DAC's binary sources as one row of equal 20 uA units, and at most 250 MOS in the extracted osc_core and lo_buffer.
     - osc prints time_points and cpu_s at every run; core_op prints M1's finger count.
   * - DR-15
     - The coil's 4.42 ohm sets most of Gmcrit, so 0.24 ohm of tank line uses the whole gm margin at ss_hot, and the gm/Gmcrit row ran on a leaf that holds no tank lines. Magic extracts typical metal with no temperature coefficient.
     - Hides a start-up and amplitude miss at ss_hot
     - The loop from the coil terminals through M1, C1 and C2 to the vss return is budgeted at 0.15 ohm as extracted. The bottom plates of C1 and C2 are fed from TopMetal1 strips between their rows, the top plates are vss and return on TopMetal1, and osc_core is extracted with resistance, so that core_op's gm/Gmcrit sees the lines.
     - core_op row core_gm_margin at every corner on osc_core extracted with resistance; the ss_hot crossing with every extracted wire resistance scaled by 1.32 (``make crossings``).
   * - DR-16
     - Magic renumbers devices and splits M1 into fingers, so a bench that reads M1 by its schematic name fails on a drawn cell.
     - Breaks core_op, core_noise and the model once drawn
     - M1's gm is taken from the two-port Y at tank_g and tank_d (Y21 - Y12). Where a bench needs M1's current, it finds M1's fingers in the netlist by their nets (gate on tank_g, channel from tank_d to vss), not by name.
     - core_op, core_noise and the model bench as command benches on the extracted cells; tests/test_netlist.py.
   * - DR-17
     - The kit's LU.b flags an N+ area only when no part of it lies within 20 um of a tie, so a 40 um NMOS strip tied at one end passes. A Metal2 line 0.20 um from its neighbour breaks the plain spacing too, so it proves nothing about the wide-line rule.
     - Lets a latch-up hazard ship; a fault that shows nothing
     - The project's own script measures every part of N+ active outside NWell against the contacted ties and prints the farthest distance. The planted wide-metal fault sits at 0.22 um between two wide Metal2 lines. That fault showed that the kit's deck misses the spacing between two wide lines (it flags a wide line beside a narrow one only), so the own script measures the wide-line spacing as well, and the kit's miss is listed as a tool item.
     - layout_rules bench, rows lu_b_reach and wide_metal, with tests/test_layout_rules.py; the layout faults lu_b_far_part (the DAC's dummy without its tie ring, 45 um reach) and wide_metal_gap (osc_core's pin tracks at 0.22 um).

Sound on review
---------------

Gmcrit = 4 w Ct / Q whatever the C3 split when C1 = C2 holds for the closed form. The full network departs from it: Gmcrit rises with the capacitance between gate and drain (core_op at tt, schematic: 10.18 mS at bank code 0 and 12.33 mS at code 7), which is why C3 is kept small. The worked example's arithmetic, a supply current of about 1.9 mA at tt against 3.2 mA, the bank switch nodes staying reverse-biased off and near vss on, the filter's settling and area, a start-up time constant of 1 to 10 ns and a buffer loading under 2 % of the tank loss were found sound.

Review of the signed-off core and of the plan for the fine tune and the cross-coupled variant
---------------------------------------------------------------------------------------------

The signed-off design was read against the bias DAC's netlist and operating points at the four corners and at a fast, hot, high-supply crossing, M1's Id(Vg, Vd) surface, the benches' sources and loads, and a timed CI run, and the plan for the re-target, the DAC repair, the solver, the fine tune and the cross-coupled variant was then read against the specification. Each finding was checked, and the plan carries its fix. Rows of the fine tune and of the cross-coupled variant cover parts that are not built yet, and those findings stay open on the pending list until they are.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-18
     - The iref pin did not sit at the bench sink's diode voltage: 133 mV above it at ff, 85 C, 1.32 V (the sink gave 21.28 uA and code 8 read 7.5 % high) and 78 mV below at ss_cold (19.14 uA). A clamp biased from a copy of the sink's diode cannot lift the pin at ss_cold.
     - Breaks ib_nominal at a crossing, and the amplitude follows the radio's sink
     - iref is turned round. The radio's block sources 20 uA into the pin, which ends in an on-chip NMOS diode that copies the source's reference device, and an NMOS mirror draws the PMOS reference's current.
     - bias bench, row iref_offset (the pin against the source's reference diode) at every corner; dac bench, row ib_nominal at every corner and at the crossings of ``make crossings`` (doc/crossings.rst).
   * - DR-19
     - The cascode bias sat at 22 to 39 mV at every corner, so the units' source-drain voltage followed vdd (0.267 to 0.641 V), and the reference cascode went into triode at the fast, hot, high-supply crossing. A regulation of the units' drain is a feedback loop that the plan did not check.
     - Breaks ib_nominal at a crossing; an unchecked loop
     - An error amplifier holds the units' common drain at the reference's drain, and the reference cascode has a bias of its own.
     - bias bench, rows loop_margin (phase margin, at least 45 deg) and loop_startup (bias_en to the loop settled) at every corner; dac rows at every corner and crossing.
   * - DR-20
     - The model held M1's drain at its DC point and kept M1's output conductance as a fixed loss in Gmcrit, so it read 164.8 mV at tt against the transistors' 186.8 mV, and the nominal code chosen from it put tt 25 % above the 150 mV target.
     - model_agreement at 79 % of its limit; the design target missed
     - The model solves on M1's own Id(Vg, Vd) surface with the drain swinging at the network's ratio and gds out of the linear loss. The nominal current is chosen from it, M1 is widened to 200 um so that gm/Gmcrit still holds 1.35 at ss_hot, and the DAC has a 60 uA LSB, 6 % of its nominal 1000 uA.
     - model bench, amp_error_pct at every corner (model_agreement); osc row amp_target at tt; core_op rows core_gm_margin and core_ft at every corner; tests/test_model.py (a square-law surface with channel-length modulation, solved by hand); ``make amplitude-sweep`` and the datasheet's table against the DAC code.
   * - DR-21
     - core_dac_noise was listed with its best figure from the leaves, while the model bench reads more on the extracted osc_core, and the datasheet's FoM worked back to a power that no document named.
     - A misleading datasheet
     - The listed figure is the model bench's reading on osc_core, and the FoM is printed for the core's power (the DAC's output current times vdd) and for the running supply current, each named.
     - model bench figures dac_noise_db, fom_core_dbc and fom_total_dbc at every corner; signoff/pending.
   * - DR-22
     - The plan said that the kit's deck checks the wide-line spacing exactly. Its M2.e passes two 2 um Metal2 lines 0.22 um apart over 10 um.
     - A wide-line slip ships with zero DRC errors
     - The own script measures the wide-line spacing, and the kit's rule stays a tool item.
     - layout_rules row wide_metal on every drawn cell; fault wide_metal_gap; signoff/pending layout_wide_metal.
   * - DR-23
     - ngspice here uses Sparse 1.3 unless a deck selects KLU, and CI's time went to factoring the extracted RC network.
     - The remaining modes do not fit CI
     - The transient decks on osc_core extracted with wire resistance (osc and its samples, the model bench's transients and system) select KLU, and so do the AC decks there (osc's small-signal pass, core_op, core_small, bank and the model's tank). The Python benches among them run a Sparse copy where KLU's operating point fails. No .noise deck does, and the bias deck on the leaves, extracted with capacitance only, keeps Sparse.
     - tests/test_solver.py; every bench's cpu_s; the failures note, corrected by one osc run at tt with each solver (452 s against 146 s of CPU, the same figures); the CI wall time in the README.
   * - DR-24
     - A MOS varactor tied to the tank nodes, which sit at about 0.46 V, gives at most 1.35 to 1.6 % of fine range under the Kvco limit, and a PMOS well on vdd lets the supply tune the oscillator.
     - Breaks the fine range; pushing
     - The varactor pair is AC-coupled through cap_cmim with its tank-side terminals returned to fixed levels and its gates on vtune.
     - *not built yet*: osc rows on fine range, overlap and Kvco at every corner, and the varactor's own configuration.
   * - DR-25
     - Resistor noise at the varactor's bias becomes phase noise: 100 kohm on vtune gives -106 dBc/Hz at 1 MHz at 120 MHz/V.
     - Breaks phase_noise with the fine tune in place
     - A small series resistor on the virtual-ground midpoint, megohm returns on the tank side, and every FM term carried in the model from .noise at 1 MHz.
     - *not built yet*: the model bench's FM terms and the fine tune's penalty at every corner.
   * - DR-26
     - In the complementary cross-coupled variant, VTn + abs(VTp) is close to 1.0 V at ss_cold, so the pairs leave the tail about 0.12 V at 1.08 V.
     - The variant does not start or holds no current at ss_cold
     - A single-device tail in weak inversion switched at its gate, PMOS wells on the pair's common source, and the stack checked on the kit's operating points before sizing.
     - *not built yet*: the variant's start-up and amplitude rows at ss_cold and a tail headroom figure at every corner.
   * - DR-27
     - With the two buffers' loss, the exercise's 192 uA gives 297 mV differential, and at ss_hot -108 dBc/Hz then needs a noise factor that the switching pairs and an unfiltered tail exceed.
     - Breaks phase_noise at ss_hot for the variant
     - About 300 uA, a filtered tail, and an FoM aim of 183 dBc/Hz at tt; the exercise's 192 uA stays as the model's worked example.
     - *not built yet*: the variant's model rows and a pytest of the exercise's figures.
   * - DR-28
     - A node capacitance of the variant moves f0 about six times more than at the Pierce's drain, so the buffers' own load change and PMOS wells on vdd use up the pushing margin.
     - Breaks pushing for the variant
     - PMOS wells on the pair's common source, and at most 4 fF of differential change over the supply range.
     - *not built yet*: the variant's pushing row at every corner.
   * - DR-29
     - Pushing read 7 to 15 ns after each supply step, before bias and bank settle; the lowest DAC codes and coil-terminal capacitance left unbounded.
     - Misleads a radio's budgets
     - README and datasheet state all three.
     - None: documents only.
