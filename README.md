# pavpierce

pavpierce is a 2.4 GHz single-transistor Pierce LC oscillator on IHP SG13G2 (sg13_lv devices), the local-oscillator core of a low-power 2.4 GHz IoT radio. One NMOS sees the tank between its gate and drain, with C1 = C2 to minimise the critical transconductance, and a 4-bit PMOS cascode current DAC sets its bias from the target gate amplitude through the Bessel ratio Ib = Icrit x I0(x) / (2 I1(x)), x = V / (n UT). A 3-bit switched MIM bank centres the frequency over corners, and an AC-coupled inverter buffer drives the mixer's 100 fF LO load. The 2.932 nH coil (Q = 10) stays off the chip.

```
                      vdd                               2.932 nH, Q = 10 (off-chip)
                       |                          tank_g o----UUUU----o tank_d
  iref --------[ bias_dac ]-- out --------------------|---------------+-------[ lo_buffer ]--> lo (100 fF)
  bias_en, osc_en, dac[3:0]                           |               |        osc_en
                                  [ cap_bank ] bank[2:0] between tank_g and tank_d
                                  [ pierce_core ] M1 (gate tank_g, drain tank_d), C1, C2, C3
```

## Results

The extracted figures are from the `signoff run signoff/pavpierce.toml` of one `.ci/run` on a clean clone of this version: osc_core drawn and extracted with its wire resistance (222 MOS), lo_buffer as its schematic, at tt (1.20 V, 27 C), ss_hot (1.08 V, 85 C, wcs passives), ss_cold (1.08 V, -40 C, wcs) and ff_cold (1.32 V, -40 C, bcs), and 8 fixed-seed mismatch samples at tt. The schematic column is the first cut's whole run, on the xschem leaves with estimated wire loads. Each value is the worst corner, named in brackets.

| Row | Limit | Extracted (worst corner) | Schematic, first cut | Bench |
|---|---|---|---|---|
| f0 from 2.40 GHz at the nearest bank code | at most 1 % | 0.381 % (ss_hot) | 0.464 % (ss_hot) | osc |
| Start-up, osc_en to 90 % of the final amplitude | at most 150 ns | 17.6 ns (ss_hot) | 20.5 ns (ss_hot) | osc |
| Peak gate amplitude, DAC code 8 | 100 to 300 mV | 175.5 mV (ss_hot) to 196.3 mV (ff_cold) | 175.0 to 191.4 mV | osc |
| Amplitude over 8 mismatch samples at tt | 100 to 300 mV | 174.4 to 192.7 mV | 170.6 to 183.6 mV | osc |
| Frequency pushing, 1.08 to 1.32 V | at most 40 MHz/V | 15.3 MHz/V (ff_cold) | 25.8 MHz/V (ff_cold) | osc |
| Supply current, buffer included | at most 3.2 mA at tt | 2.08 mA (tt) | 2.08 mA | osc |
| LO swing at the 100 fF load | at least 80 % at tt | 103.9 % (tt) | 103.8 % | osc |
| Buffer loop phase margin | at least 45 deg | 90.2 deg (ss_hot) | 90.2 deg (ss_hot) | buffer (schematic in both) |
| Sigma of the code-8 current, 30 samples | under 4 % (stretch) | 2.55 % (tt) | 2.58 % | dac |
| Phase noise at 1 MHz (model) | at most -108 dBc/Hz | -114.2 dBc/Hz (ss_hot) | not built | model |
| Phase noise at 1 MHz at tt (model) | at most -114 dBc/Hz (stretch) | -115.4 dBc/Hz (tt) | not built | model |
| Model amplitude against the transistors | at most 15 % | 11.8 % (tt) | not built | model |
| LO swing of the whole IP run by its sequencer from reset | at least 80 % | 94.6 % (ss_hot) | not built | system |
| Sequencer testbench failures (logic) | 0 | 0 of 74,290 checks | not built | seq_sim |
| Sequencer setup and hold slack, slow and fast, 5 % derate (logic) | at least 0 ns | 17.03 ns and 0.108 ns | not built | seq_flow |
| Sequencer route violations (logic) | 0 | 0 | not built | seq_flow |
| Code 0 above 2.40 GHz (own) | at least 0.25 % | 0.42 % (ss_cold); 4.18 % in every sample | 0.38 % (ss_cold) | osc |
| Code 7 below 2.40 GHz (own) | at least 0.25 % | 1.00 % (ff_cold); 5.13 % in every sample | 0.88 % (ff_cold) | osc |
| gm / Gmcrit of M1 with the tank lines (own) | at least 1.35 | 1.431 (ss_hot) | 1.413 (ss_hot) | core_op |
| fT of M1 (own) | at least 9.6 GHz | 14.09 GHz (ss_hot) | 14.27 GHz (ss_hot) | core_op |
| Inversion coefficient of M1 (own) | at most 2 | 1.363 (tt) | 1.353 | core_op |
| C1 against C2 with every parasitic (own) | at most 5 % | 0.31 % (ss_cold) | 1.07 % (ss_cold) | core_op |
| Core current at code 8 (own) | 1102 to 1218 uA | 1111.9 uA (ss_cold) to 1202.1 uA (ff_cold) | 1117 to 1195 uA | dac |
| Bias settling after bias_en, to 1 % (own) | at most 1000 ns | 618.8 ns (ss_cold) | 610.6 ns (ss_cold) | bias |
| Largest bank step (own) | at most 1.6 % | 1.51 % (ss_cold) | 1.58 % (ss_cold) | bank |
| Least bank Q, codes 1 to 7 (own) | at least 40 | 75.5 (ss_hot) | 70.5 (ss_hot) | bank |
| LO duty cycle over 8 mismatch samples (own) | 45 to 55 % | 49.51 to 50.43 % | not run | buffer (schematic) |
| DAC share of the 2.4 GHz drain noise (own) | at most 1 dB | 1.397 dB (ff_cold), unmet | 1.572 dB (ff_cold) | core_noise |
| Farthest N+ from a substrate tie (own) | at most 20 um | 7.40 um | no layout | layout_rules |
| Gaps under the wide-line spacing (own) | 0 | 0 | no layout | layout_rules |

Every locked row is met at every corner and sample: the transistor rows on the extracted core, phase noise and model agreement on the model fed by runs of the extracted core at the same corner, and the sequencer's rows on its RTL and routed netlist. Phase noise is an estimate built from ngspice .noise and the Pierce equations, not a periodic noise analysis, because ngspice has none. The drawn blocks' own configurations each pass (`signoff run signoff/CELL.toml`, DRC clean and LVS matched): osc_core's small-signal frequency at the nominal codes is within 0.55 % of 2.40 GHz (ss_hot), pierce_core's transconductance at 1.16 mA is at least 16.0 mS (ss_hot), cap_bank's least Q alone is 60.9 (ss_hot), and bias_dac gives 1111.9 to 1202.1 uA at code 8.

The model bench's figures at each corner (model, fed by the extracted osc_core and leaves, CI run; the transistors' amplitude is extracted):

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| bank code nearest 2.40 GHz | 3 | 0 | 0 | 6 |
| Gmcrit (mS) | 10.97 | 10.75 | 10.57 | 10.96 |
| Icrit = Gmcrit n_eff UT (uA) | 786.5 | 800.4 | 666.9 | 734.9 |
| n_eff | 2.77 | 2.41 | 3.14 | 3.34 |
| chi at the model's amplitude | 1.550 | 1.474 | 1.686 | 1.669 |
| gamma_eq | 1.52 | 1.51 | 1.49 | 1.53 |
| gate amplitude, model (mV) | 164.8 | 156.7 | 165.3 | 173.3 |
| gate amplitude, Bessel ratio with n_eff (mV) | 157.6 | 148.5 | 160.9 | 168.1 |
| gate amplitude, transistors (mV) | 186.8 | 175.3 | 182.5 | 196.2 |
| model against transistors | -11.8 % | -10.6 % | -9.4 % | -11.7 % |
| DAC's share of the drain noise (dB) | 1.47 | 1.42 | 1.39 | 1.50 |
| phase noise at 1 MHz (dBc/Hz) | -115.4 | -114.2 | -116.6 | -116.9 |
| FoM (dBc/Hz) | -179.3 | -179.7 | -182.5 | -179.0 |

![osc_core as drawn](doc/plots/osc_core_layout.png)

The whole extracted IP holds 230 MOS devices: 222 in osc_core (79 NMOS and 143 PMOS) and 8 in lo_buffer. One osc run at a corner takes 18,276 time points and 533 to 624 s of CPU, and a mismatch sample 10,014 points and 305 to 344 s (the CI run below). `.ci/run` on a clean clone took 1761 s on 8 cores, of which the whole sign-off of pavpierce took 1255 s for its rows and 335 s for its five faults.

## Set-up and use

pavpierce needs ngspice, xschem, Magic, KLayout, Icarus Verilog, the OpenROAD flow (`FLOW_HOME`), the IHP SG13G2 PDK at `$PDK_ROOT/ihp-sg13g2`, GNU make, Python 3 with venv, and `signoff`, the project's sign-off tool, on the path. The Python packages of `requirements.txt` (numpy, scipy, pytest, matplotlib) are installed by make into `build/venv`.

Run the oscillator at the typical corner and print its figures:

    make osc

Pass the tests (pytest of the measurement code and model, then the whole sign-off of every configuration in `signoff/`):

    make test

`make BENCH CORNER=ss_hot` runs one bench at one corner (benches: osc, dac, bias, core_op, core_noise, bank, buffer, layout_rules, model, system, seq_sim, seq_flow). `make layouts` draws the four cells, `make osc-half-step` reruns the oscillator at a 2 ps step, `make crossings` runs the corner crossings and rewrites `doc/crossings.rst`, `make amplitude-sweep` runs the model bench at tt with transistor transients at DAC codes 7, 10, 12 and 15, and `make datasheet` rewrites `doc/datasheet.rst` and its plots from the last signoff run and that sweep. signoff's last line is its verdict, and only SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which `make test` prints through CI.

## Ports

| Port | Kind | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| tank_g, tank_d | analog | coil terminals, the gate and the drain of M1 |
| iref | analog in | 20 uA drawn out of the pin by the radio's bias block |
| bias_en | digital in | powers the reference, filter and DAC, whose current flows into a dummy |
| osc_en | digital in | steers the settled current into the core and enables the buffer |
| dac[3:0] | digital in | core current in steps of 140 uA over a 40 uA base, nominal code 8 |
| bank[2:0] | digital in | coarse tuning, a larger code lowers f0 by about 1.5 % a step |
| lo | digital out | rail-to-rail LO into the 100 fF mixer load |

## Design

**Core.** M1 is one sg13_lv_nmos of W = 160 um, L = 0.13 um in 16 fingers of 10 um, its gate contacted at both ends, diode-connected at DC through the coil. At its nominal current of 1.19 mA it sits at an inversion coefficient of 1.36 (sEKV specific current of 708 nA per square), with fT at 14.7 GHz (core_op at tt, extracted, CI run). C1 is four cap_cmim of 17.35 um square, C2 four of 16.66 um and C3 one of 9 um. C3 is kept small because the network's Gmcrit grows with the capacitance between gate and drain, and the bank adds to it. C2 is smaller than C1 by the drain-side loads, so that the total gate-side and drain-side capacitances of the extracted core, 2268 fF and 2272 fF at bank code 3, match within 0.15 % (core_op, tt, CI run).

**Bias by the Bessel ratio.** Gmcrit is solved on the small-signal network of the extracted osc_core: core_op injects currents at tank_g and tank_d, builds Y of the whole circuit with the tank lines' resistance, takes M1's gm out as Re(Y21 - Y12), and finds the real transconductance and frequency at which det(Y) vanishes with the coil. n_eff = Ib / (gm UT) and UT come from M1's operating point, whose fingers the bench finds by their nets, since Magic renames them. The Bessel ratio then gives the bias for the 150 mV target:

| Quantity | Value at tt (core_op and osc, extracted, CI run) |
|---|---|
| Gmcrit at bank code 3 | 10.97 mS |
| small-signal gm of M1 | 16.56 mS |
| n_eff | 2.68 |
| UT | 25.86 mV |
| x = V / (n_eff UT) | 2.167 |
| chi = x I0(x) / (2 I1(x)) | 1.498 |
| Icrit = Gmcrit n_eff UT | 0.759 mA |
| Ib from the Bessel ratio | 1.137 mA |
| Ib at code 8 (58 units of 20 uA: 7 per LSB and a base of 2) | 1.188 mA |
| Gate amplitude the Bessel ratio predicts at that Ib | 161.5 mV |
| Gate amplitude of the transistors (osc) | 186.9 mV |

The transistor amplitude is 16 % above the Bessel prediction with n_eff, because M1 near moderate inversion limits more gently than the exponential law assumes.

**Cap bank.** Three binary units, each a pair of cap_cmim (9.19, 12.93 and 18.24 um square) mirrored about the axis between the tank lines, with an NMOS switch (64, 128 and 256 um in 9, 13 and 17 fingers) between them on that axis. Off units have both switch nodes pulled to vdd through 41 kohm rppd, and on units are pulled to vss by small NMOS. The step between neighbouring codes is 1.37 to 1.51 % of f0 over the corners, and the bank's least Q is 75.5 at ss_hot (bank, extracted cap_bank in the extracted osc_core, CI run).

**Bias DAC.** Every PMOS source is a unit finger of 3 um by 0.5 um carrying 20 uA, and all of them sit in one interdigitated row: the reference, which takes iref through its own cascode, 7, 14, 28 and 56 units gate-switched by dac[0] to dac[3], an always-on base of 2 units, 2 units that feed the cascode bias, and four dummies. Code 8 is 58 units, 1160 uA from a 20 uA reference, and the LSB is 140 uA. An NMOS clamp holds the iref pin near the sink's diode voltage, and a 232 kohm rppd and 5.2 pF cap_cmim filter the gate line (a corner of 132 kHz from the typical values, 163 kHz at the fast passives), bypassed while osc_en is low. A cascode pair (160 um by 0.13 um each, in 20 um fingers) steers the summed current to tank_d or to a dummy NMOS of M1's width and current density, and the cascode bias tracks the core's drain voltage to keep the sources' headroom. The sources have 24 to 43 mV above their saturation voltage at the slow corners (operating points of the schematic DAC, read outside the benches), and the DAC's noise at 2.4 GHz raises the drain noise by 1.36 to 1.40 dB (core_noise on the extracted leaves, CI run, see Open items).

**LO buffer.** Two 38 fF cap_cmim couple tank_d separately into the NMOS and PMOS gates of stage 1. A divider from osc_en sets the NMOS gate at two thirds of osc_en, and the PMOS self-biases through a 52 kohm rppd, so that stage 1 keeps its gain at 1.08 V where VTn + |VTp| is close to vdd. Stage 2 is AC-coupled and self-biased at its own trip point, and stage 3 drives lo. osc_en low leaves the buffer with leakage only and lo at vss. The buffer loads the tank with 32.8 fF and 137 uS at tt (buffer, schematic, CI run).

## Sequencer

pavpierce_seq (`rtl/pavpierce_seq.sv`) switches the bias DAC and the core on and off from one request, `run`, on the radio's 32 MHz reference clock. Every output is registered, and every output is low while `rst_n` is asserted.

| Port | Direction | Function |
|---|---|---|
| clk | in | 32 MHz reference clock |
| rst_n | in | asynchronous reset, active low |
| run | in | start request from a controller on the same clock |
| bias_en | out | powers the reference, filter and DAC |
| osc_en | out | steers the DAC current into the core and enables the buffer |
| ready | out | the LO has had its start-up time |

| State | bias_en | osc_en | ready | Leaves |
|---|---|---|---|---|
| OFF | 0 | 0 | 0 | to BIAS at the first edge with run high |
| BIAS | 1 | 0 | 0 | to START_UP after SETTLE = 32 cycles (1.0 us), or to OFF at the next edge when run falls |
| START_UP | 1 | 1 | 0 | to RUNNING after START = 5 cycles (156 ns), or to STOP when run falls |
| RUNNING | 1 | 1 | 1 | to STOP at the first edge with run low |
| STOP | 1 | 0 | 0 | to OFF after one cycle |

SETTLE covers the slowest bias settling of the bias bench (618.8 ns at ss_cold, extracted) with 60 % margin, and START the start-up row's 150 ns. A stop always completes, so `bias_en` falls one cycle after `osc_en`. If `run` rises during STOP, the sequence starts again from OFF.

`make seq_sim` runs the testbench (`benches/seq_tb.sv`) in Icarus. It compares the three outputs with a reference model every cycle over directed and fixed-seed random `run` sequences, asserts `rst_n` between clock edges, and fails on any output that is not 0 in reset or is unknown after it. `make seq_flow` takes the design through the stock OpenROAD flow on ihp-sg13g2 (`flow/`) and times the routed design in OpenSTA at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) standard-cell corners with a 5 % derate.

| Figure (logic, CI run) | Value | Limit |
|---|---|---|
| Testbench failures (74,290 checks) | 0 | 0 |
| Worst setup slack (slow) | 17.03 ns | at least 0 |
| Worst hold slack (fast) | 0.108 ns | at least 0 |
| Route violations (router, fresh check, antennas) | 0 | 0 |

The flow's SPEF comes from the platform's single extraction rule set, so both corners use typical wire RC, and the 5 % derate covers the wire delays too.

## Whole IP with its sequencer

`benches/system.sp` runs the whole IP with its sequencer in one ngspice run, from reset to a running LO. pavpierce_seq runs in Icarus inside d_cosim, compiled by `make cosim` from `rtl/pavpierce_seq.sv` and the wrapper `benches/seq_cosim.sv`, which packs its ports into one input and one output vector and gives the logic its timescale. The 32 MHz clock, rst_n and run are sources with real edges that reach the logic through adc_bridge, and bias_en and osc_en reach the IP through dac_bridge and the kit's sg13g2_buf_1 at transistor level on the IP's vdd. DAC code 8 and bank code 3 are set on pins through 1 kohm, and the run ends 6 ns after ready. The step is not capped while the bias settles (2 ns at most), and the deck restores ngspice's trtol, which any code model cuts to 1. The bench prints the times of bias_en, osc_en and ready, the time points, the CPU time, and lo_swing_pct, the least LO peak-to-peak at the 100 fF load over four 1 ns windows after ready, as a share of vdd. If ready does not rise before that window, the bench gives no passing figure.

| Corner | LO swing | ready after run | Time points | CPU |
|---|---|---|---|---|
| tt | 103.2 % | 1162 ns | 10,501 | 438 s |
| ss_hot | 94.6 % | 1162 ns | 7,087 | 273 s |
| ss_cold | 102.0 % | 1162 ns | 8,357 | 336 s |
| ff_cold | 102.6 % | 1162 ns | 12,663 | 523 s |

These figures are from the CI run of the results table, on osc_core extracted with wire resistance.

## Benches

| Bench | Kind | What it measures | CPU per run (extracted) |
|---|---|---|---|
| osc | Python command (`benches/osc.py`), on osc_core and lo_buffer | Settles the bias by an operating point with osc_en low and checks it, takes each bank code's frequency from the small-signal determinant of the same netlist, runs one transient from the settled bias at the code nearest 2.40 GHz, then moves the supply between 1.08 and 1.32 V. Trapezoidal integration at a 4 ps step, at most 20,000 time points. | 533 to 624 s; a mismatch sample 305 to 344 s |
| core_op | Python command, on osc_core and lo_buffer | M1's operating point, Gmcrit from the two-port Y, the tank's capacitances, and the Bessel bias | 44 to 77 s |
| core_noise | Python command, on the leaves | drain noise at 2.4 GHz with and without the DAC and buffer | 1 to 2 s |
| dac | DC deck | core current at every code | 1 to 2 s |
| bias | transient deck | settling after bias_en, the hand-over at osc_en, the iref pin with bias_en low | 29 to 32 s |
| bank | AC deck | the bank's capacitance and Q per code, and each code's small-signal frequency | 11 to 32 s |
| buffer | AC and transient deck | loop gain of the resistor feedback, loading of the tank, swing, duty cycle and current | 3 to 4 s |
| layout_rules | Python command (`scripts/layout_rules.py`), no corners | the farthest distance from any part of N+ active outside NWell to a contacted substrate tie, and the gaps under the wide-line spacing, on every drawn cell | 11 s |
| model | Python command (`benches/model.py`), on osc_core, lo_buffer and the three leaves | the tank per bank code, M1's operating point, transfer curve and drain noise, the model's Gmcrit, amplitude and phase noise at the code nearest 2.40 GHz, and one transient there at a 10 ps step | 192 to 276 s |
| system | transient deck (`benches/system.sp`), on osc_core and lo_buffer with pavpierce_seq in Icarus | the whole IP with its sequencer from reset to a running LO, and the LO swing after ready | 273 to 523 s |
| seq_sim | Python command, no corners | the sequencer's Icarus testbench | 0.5 s |
| seq_flow | Python command, no corners | the stock OpenROAD flow and OpenSTA at the slow and fast corners | 61 s |
| core_small, core_leaf, bank_leaf, dac_leaf | decks of the drawn blocks' own configurations | one row on each drawn block alone | |

Frequencies are read with trapezoidal integration at 4 ps. An ideal 2.932 nH and 1.500 pF ring at these settings reads 2399.17 MHz (tests/test_ring.py), and on the first cut the osc bench at tt read, on the schematic, 2399.27 MHz at 4 ps and 2399.81 MHz at 2 ps (0.022 % apart, `make osc-half-step`). Each bench prints its CPU time as cpu_s, and the CPU times above are from the signoff run of the results table.

## Model

`model/pierce.py` holds the Pierce equations of "Low-power radio design for the IoT", Exercise 10, Problem 1, tested on its worked example, and three additions for the design. It solves the small-signal network (coil, tank capacitances and losses at the ports) for f0 and Gmcrit, finds the gate amplitude from M1's own tabulated transfer curve by balancing the mean drain current against Ib and its fundamental against Gmcrit times the amplitude, and estimates phase noise from kT, gamma, the effective tank Q and the capacitive divider. The model bench (`make model CORNER=...`) feeds it from simulations at the corner on osc_core extracted with resistance: the tank per bank code and M1's operating point, a .dc sweep of the drawn pierce_core, and the .noise of the core with the DAC and buffer attached. It picks the bank code whose network lies nearest 2.40 GHz and runs one transistor transient there for the model_agreement row. M1's output conductance stays in the network's drain-side loss and the sweep holds the drain at its operating point, so it is counted once. `doc/porting.rst` compares the worked example's weak-inversion assumptions with sg13_lv.

## Layout

Each drawn cell is a short Magic script, `layout/CELL.tcl`, that places the kit's device generators and paints its wires (`make layouts`, which also adds the EXTBlock layer that Magic leaves out of rppd resistors). Each is signed off as an analog block by `signoff run signoff/CELL.toml`: DRC with the kit's KLayout deck, LVS with Magic and netgen, and one row on the extracted netlist. osc_core is extracted with wire resistance, the leaves with capacitance.

| Cell | Size (um) | Content |
|---|---|---|
| pierce_core | 120 by 49.5 | M1 in a substrate-tie ring between C1 and C2, C3 beside it, vss on the MIMs' top plates |
| cap_bank | 120 by 68.2 | three units, each pair of MIMs mirrored about the axis with its switch on the axis |
| bias_dac | 119.4 by 92 | one interdigitated row of 3 um unit fingers with a dummy at each end, the reference among them |
| osc_core | 127 by 240.6 | the bank at the origin, the core above it under the coil terminals, the DAC below, and the tank lines on TopMetal2 |

osc_core places the three leaves on one axis. The tank lines run on TopMetal2 over the bank's edges to the core's C1 and C2 plates and up to the coil terminals tank_g and tank_d at the top edge, with vss between them on a spine through every leaf. The loop from the coil terminals through M1 and C1, C2 to the vss return is budgeted at 0.15 ohm as extracted, and core_op's gm/Gmcrit row runs on the extracted netlist, so it sees the lines. The bank's code pins run on Metal2 tracks of 1 um pitch to columns on the left edge, and every digital pin, iref and vdd leave at the bottom edge.

bias_dac is 119.4 um by 92 um with its origin at the bottom edge on the stack's axis. The unit row runs across the middle, with the gate buses below it and the vdd and common-source buses above. The switches, the bias devices and the resistor serpentines lie below the row, and the steering pair and dummy above it. The MIM capacitors cover the row and the lower half, with vdd on their top plates. Every NMOS has its own substrate-tie ring. The layout extracts as 155 MOS (140 PMOS and 15 NMOS), 16 rppd and 8 cap_cmim, and the drawn DAC gives 1111.9 to 1202.1 uA at code 8 over the four corners (dac_leaf, extracted).

| Port | Layer | x (um) | y (um) |
|---|---|---|---|
| out | TopMetal2 | 50.1 to 59.9 | 86.0 to 92.0, top edge |
| vss | TopMetal2 | -11.0 to 11.0 | 86.0 to 92.0, top edge |
| vdd | TopMetal1 | -30.0 to 30.0, in a plane from -59.5 to 59.5 | 0 to 2.5 |
| iref | Metal3 | -56.1 to -54.9 | 0 to 1.2 |
| dac[3] | Metal3 | -43.8 to -39.0 | 0 to 1.2 |
| dac[2] | Metal3 | -36.6 to -31.8 | 0 to 1.2 |
| dac[1] | Metal3 | -29.4 to -24.6 | 0 to 1.2 |
| dac[0] | Metal3 | -22.2 to -17.4 | 0 to 1.2 |
| bias_en | Metal3 | -16.4 to -10.2 | 0 to 1.2 |
| osc_en | Metal3 | 10.2 to 49.6 | 0 to 1.2 |

The project's own script `scripts/layout_rules.py` measures two of the specification's rules on every drawn GDS. Every part of N+ active outside NWell must lie within 20 um of a contacted substrate tie, which the kit's LU.b checks only for an area of which no part is within reach. The spacing beside wide lines (0.22 um on Metal1, 0.24 um on Metal2 to Metal5, 0.6 um past 10 um, 5 um on TopMetal2) is also held by the kit's deck, but its M2.e passes two wide lines 0.22 um apart, so the script's row stands in (see Open items).

## Corner crossings

`make crossings` runs core_op, bank, dac, bias, buffer and osc outside CI at four crossings that the CI corners leave out: fast and hot at the low supply (ff, 85 C, 1.08 V), slow transistors and cold with fast passives, fast transistors and hot with slow passives, and ss_hot with every extracted wire resistance of osc_core scaled by 1.32, the high metal corner at 85 C. `doc/crossings.rst` records every figure, failures too, with the command that made it.

## Faults

Five planted faults, each a patch in `tests/faults/` that signoff applies to a copy, must be caught by a row at every corner where it runs: dac_swapped_bits (bits 0 and 1 of the DAC swapped in its layout, caught by dac_monotonic), c2_side_slip (C2 drawn at 14.66 um a side instead of 16.66 um, which moves the model's Gmcrit and amplitude, caught by core_op's core_balance), lu_b_far_part (a substrate tie removed so that part of an N+ area lies 45 um from a tie, caught by layout_rules' lu_b_reach), wide_metal_gap (osc_core's bank tracks 0.22 um apart, caught by layout_rules' wide_metal), and seq_osc_early (osc_en raised together with bias_en, caught by seq_sim).

## Open items

`signoff/pending` lists every row that is unmet and every part not built yet.

The DAC's share of the drain noise is 1.36 to 1.40 dB at every corner against the 1 dB budget (core_noise, extracted leaves). Three attempts are recorded in `doc/failures.rst`, and the row is out of reach in the stack's headroom: at ss_cold the two PMOS have 0.51 V between them, and 1 dB would need about 0.4 V of saturation voltage in the device that the drain sees at 2.4 GHz. The model's phase noise includes this share through gamma_eq and still meets -108 dBc/Hz with 6 dB to spare.

At the corner crossing of fast transistors at 85 C and 1.32 V with slow passives, the DAC's code-8 current is 1247.5 uA, 7.5 % above 1160 uA against the own row's 5 % (dac on the extracted bias_dac, `make crossings`, `doc/crossings.rst`). The oscillator there still meets every row. The DAC is not mended yet, and the case is listed. At the same crossing the buffer draws 1160 uA against its 900 uA typical budget, which the configuration binds at tt alone.

Two of the kit's rules are weaker than the specification's, so they stay open as 'tool:' rows with the own check standing in: the kit's LU.b passes an N+ area with any part within 20 um of a tie (layout_rules' lu_b_reach holds every part), and its M2.e misses the gap between two wide lines (layout_rules' wide_metal holds it).

The model lies 9 to 12 % below the transistors at every corner, within the 15 % of model_agreement. The fine varactor tune and the complementary cross-coupled variant are not built.

## Documents

- `doc/datasheet.rst`: every row at every corner, written by `make datasheet` from the last signoff run, with the bank tuning, start-up and layout plots
- `doc/crossings.rst`: the corner crossings, written by `make crossings`
- `doc/porting.rst`: which of the worked example's weak-inversion assumptions hold in sg13_lv at 2.4 GHz
- `doc/design_review.rst`: the review of the plan, one row per finding with the test or run that covers it
- `doc/failures.rst`: design failures met on the way, with cause and fix
- `DEVELOPERS.md`: rules for working on the project
