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

## Results at the typical corner

Every figure is from the schematic (xschem leaves netlisted into SPICE, with junction areas and the estimated wire loads of `spice/pavpierce.spice`) at tt (1.20 V, 27 C, typical passives). The buffer row is from one run of `signoff run signoff/pavpierce.toml`. The other rows were rerun one bench at a time with `signoff sim signoff/pavpierce.toml BENCH --corner tt` after the bias DAC was rebuilt as a row of unit fingers. The benches do not use the drawn blocks yet. The bench named is the one that printed the figure.

| Figure | Value | Limit | Bench |
|---|---|---|---|
| f0 at bank code 3 | 2396.6 MHz (0.140 % from 2.40 GHz) | within 1 % | osc |
| Peak gate amplitude, DAC code 8 | 190.3 mV | 100 to 300 mV | osc |
| Amplitude over 8 mismatch samples | 179.4 to 205.9 mV | 100 to 300 mV | osc |
| Start-up, osc_en to 90 % of the final amplitude | 12.8 ns | at most 150 ns | osc |
| Frequency pushing, 1.08 to 1.32 V | 10.5 MHz/V | at most 40 MHz/V | osc |
| Supply current, buffer included | 2.07 mA | at most 3.2 mA | osc |
| LO swing at the 100 fF load | 103.9 % of vdd | at least 80 % | osc |
| Buffer loop phase margin, the lower of its two loops | 96.5 deg | at least 45 deg | buffer |
| Core current at code 8 | 1187.0 uA | 1102 to 1218 uA (own) | dac |
| Sigma of the code-8 current over 30 mismatch samples | 2.75 % | under 4 % (stretch) | dac |
| gm / Gmcrit of M1 | 1.56 | at least 1.35 (own) | core_op |
| fT of M1 | 15.0 GHz | at least 9.6 GHz (own) | core_op |
| Bias settling after bias_en, to 1 % | 421 ns | at most 1 us (own) | bias |
| DAC share of the 2.4 GHz drain noise | 1.33 dB | at most 1 dB (own), unmet | core_noise |

Phase noise and model agreement come from the model bench, which is not built yet, so those rows have no figure. At the other three corners every row of the dac, bias and core_op benches is met (rerun after the DAC was rebuilt) and the DAC's noise share is missed (see Open items). `doc/datasheet.rst` gives every corner of the last whole run, which was made on the first cut's DAC.

## Set-up and use

pavpierce needs ngspice, xschem, the IHP SG13G2 PDK at `$PDK_ROOT/ihp-sg13g2`, GNU make, Python 3 with venv, and `signoff`, the project's sign-off tool, on the path. The Python packages of `requirements.txt` (numpy, scipy, pytest, matplotlib) are installed by make into `build/venv`.

Run the oscillator at the typical corner and print its figures:

    make osc

Pass the tests (pytest of the measurement code and model, then the whole sign-off):

    make test

`make BENCH CORNER=ss_hot` runs one bench at one corner (benches: osc, dac, bias, core_op, core_noise, bank, buffer, layout_rules, model). `make osc-half-step` reruns the oscillator at a 2 ps step. signoff's last line is its verdict, and only SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which `make test` prints through CI.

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

**Core.** M1 is one sg13_lv_nmos of W = 160 um, L = 0.13 um in 16 fingers, diode-connected at DC through the coil. At its nominal current of 1.19 mA it sits at an inversion coefficient of 1.36 (sEKV specific current of 708 nA per square), with fT at 15.0 GHz. C1 (37 um square), C2 (36 um) and C3 (9 um) are cap_cmim. C3 is kept small because the small-signal network's Gmcrit grows with the capacitance between gate and drain, and the bank adds to it. C2 is smaller than C1 by the drain-side loads, so that the total gate-side and drain-side capacitances, 2401 fF and 2378 fF, match within 1.0 % (core_op, tt).

**Bias by the Bessel ratio.** Gmcrit is solved on the small-signal network: core_op injects currents at tank_g and tank_d, builds Y of the whole circuit, takes M1's gm out, and finds the real transconductance and frequency at which det(Y) vanishes. n_eff = Ib / (gm UT) and UT come from M1's operating point. Its post script then applies the Bessel ratio for the 150 mV target:

| Quantity | Value at tt |
|---|---|
| Gmcrit at bank code 3 | 10.97 mS |
| n_eff | 2.68 |
| UT | 25.86 mV |
| x = V / (n_eff UT) | 2.167 |
| chi = x I0(x) / (2 I1(x)) | 1.498 |
| Icrit = Gmcrit n_eff UT | 0.759 mA |
| Ib from the Bessel ratio | 1.137 mA |
| Ib at code 8 (58 units of 20 uA: 7 per LSB and a base of 2) | 1.187 mA |
| Gate amplitude the Bessel ratio predicts at that Ib | 161.3 mV |
| Gate amplitude of the transistors (osc) | 190.3 mV |

The transistor amplitude is 18 % above the Bessel prediction with n_eff, because M1 near moderate inversion limits more gently than the exponential law assumes. The model that will be compared with the transistors must account for that.

**Cap bank.** Three binary units, each a pair of cap_cmim (8.76, 12.33 and 17.39 um square) with an NMOS switch between them at the unit's virtual ground. Off units have both switch nodes pulled to vdd through 41 kohm rppd, and on units are pulled to vss by small NMOS. The step between neighbouring codes is 1.30 to 1.55 % of f0 at tt (bank), and the bank's Q is at least 91 there.

**Bias DAC.** Every PMOS source is a unit finger of 3 um by 0.5 um carrying 20 uA, and all of them sit in one interdigitated row: the reference, which takes iref through its own cascode, 7, 14, 28 and 56 units gate-switched by dac[0] to dac[3], an always-on base of 2 units, 2 units that feed the cascode bias, and four dummies. Code 8 is 58 units, 1160 uA from a 20 uA reference, and the LSB is 140 uA. An NMOS clamp holds the iref pin near the sink's diode voltage, and a 232 kohm rppd and 5.2 pF cap_cmim filter the gate line (corner 132 kHz, 163 kHz at the fast passives), bypassed while osc_en is low. A cascode pair (160 um by 0.13 um each, in 20 um fingers) steers the summed current to tank_d or to a dummy NMOS of M1's width and current density, and the cascode bias tracks the core's drain voltage to keep the sources' headroom. The sources have 24 to 43 mV above their saturation voltage at the slow corners, and the DAC's noise at 2.4 GHz raises the drain noise by 1.32 to 1.36 dB (see Open items).

**LO buffer.** Two 38 fF cap_cmim couple tank_d separately into the NMOS and PMOS gates of stage 1. A divider from osc_en sets the NMOS gate at two thirds of osc_en, and the PMOS self-biases through a 52 kohm rppd, so that stage 1 keeps its gain at 1.08 V where VTn + |VTp| is close to vdd. Stage 2 is AC-coupled and self-biased at its own trip point, and stage 3 drives lo. osc_en low leaves the buffer with leakage only and lo at vss. The buffer loads the tank with 32.8 fF and 137 uS at tt (buffer).

## Benches

| Bench | Kind | What it measures |
|---|---|---|
| osc | Python command (`benches/osc.py`) | Settles the bias by an operating point with osc_en low, sweeps the bank code in one transient, restarts from the settled bias at the code nearest 2.40 GHz, then moves the supply between 1.08 and 1.32 V. Trapezoidal integration at a 4 ps step, at most 150,000 time points. |
| dac | DC deck | core current at every code |
| bias | transient deck | settling after bias_en, the hand-over at osc_en, the iref pin with bias_en low |
| core_op | AC deck | M1's operating point, Gmcrit and the tank's capacitances, and the Bessel bias |
| core_noise | noise deck | drain noise at 2.4 GHz with and without the DAC and buffer |
| dac_leaf | DC deck (`signoff/bias_dac.toml`) | the drawn DAC alone at code 8 into a source at the core's drain voltage of the corner |
| bank | AC deck | the bank's capacitance and Q per code, and each code's small-signal frequency |
| buffer | AC and transient deck | loop gain of the resistor feedback, loading of the tank, swing, duty cycle and current |
| model | Python command (`benches/model.py`) | the tank per bank code, M1's operating point, transfer curve and drain noise, the model's Gmcrit, amplitude and phase noise at the code nearest 2.40 GHz, and one transient there at a 10 ps step |
| layout_rules | Python command (`scripts/layout_rules.py`), no corners | the farthest distance from any part of N+ active outside NWell to a contacted substrate tie, per drawn cell and worst (LU.b) |

Frequencies are read with trapezoidal integration at 4 ps. An ideal 2.932 nH and 1.500 pF ring at these settings reads 2399.17 MHz, and on the first cut the osc bench at tt read 2399.27 MHz at 4 ps and 2399.81 MHz at 2 ps (0.022 % apart, `make osc-half-step`). Each bench prints its CPU time as cpu_s. On the first cut an osc run at a corner took 88 to 91 s of CPU, a mismatch sample 77 to 79 s, and each of the other benches 6 s or less (bias 4.2 to 5.4 s, buffer 3.3 to 3.5 s, core_op 1.3 to 1.7 s, the others under 1 s). With the rebuilt DAC, whose schematic holds 16 rppd segments, the osc run at tt took 122 s, a mismatch sample 105 to 124 s, and bias 5.9 to 7.0 s.

## Model

`model/pierce.py` holds the Pierce equations of "Low-power radio design for the IoT", Exercise 10, Problem 1, tested on its worked example, and three additions for the design. It solves the small-signal network (coil, tank capacitances and losses at the ports) for f0 and Gmcrit, finds the gate amplitude from M1's own tabulated transfer curve by balancing the mean drain current against Ib and its fundamental against Gmcrit times the amplitude, and estimates phase noise from kT, gamma, the effective tank Q and the capacitive divider. The model bench (`make model CORNER=...`) feeds it from simulations at the corner on osc_core extracted with resistance: the tank per bank code and M1's operating point, a .dc sweep of the drawn pierce_core, and the .noise of the core with the DAC and buffer attached. It picks the bank code whose network lies nearest 2.40 GHz and runs one transistor transient there for the model_agreement row. M1's output conductance stays in the network's drain-side loss and the sweep holds the drain at its operating point, so it is counted once. `doc/porting.rst` compares the worked example's weak-inversion assumptions with sg13_lv.

## Layout

pierce_core and bias_dac are drawn in Magic by `layout/CELL.tcl` (`make layouts`, which also adds the EXTBlock layer that Magic leaves out of rppd resistors), and each is signed off as an analog block by `signoff run signoff/CELL.toml`: DRC with the kit's KLayout deck, LVS with Magic and netgen, and one row on the extracted netlist. cap_bank and the parent osc_core are not drawn yet, so the oscillator's benches still run on the schematics.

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

## Open items

`signoff/pending` lists every row that is unmet and every part not built yet. The main ones: the model bench (phase noise and model agreement), the sequencer and its system bench, the cap_bank layout, the own check of LU.b and wide-metal spacing, and the porting note. The layouts must include a parent cell that places and wires pierce_core, cap_bank and bias_dac up to the coil terminals, extracted with the resistance of the tank lines, and the transistor rows must run on that netlist. A script of the project's own must measure LU.b and the wide-metal spacing rules on the finished geometry, in CI, beside the kit's deck.

The DAC's share of the drain noise is 1.32 to 1.36 dB at every corner against the 1 dB budget (core_noise, schematic). Three attempts are recorded in `doc/failures.rst`, and the row is out of reach in the stack's headroom: at ss_cold the two PMOS have 0.51 V between them, and 1 dB would need about 0.4 V of saturation voltage in the device that the drain sees at 2.4 GHz. The slow corners use bank code 0, the top of the range, and land 0.38 to 0.46 % above 2.40 GHz.

## Documents

- `doc/design_review.rst`: the review of the plan, one row per finding with the test or run that covers it
- `doc/failures.rst`: design failures met on the way, with cause and fix
- `doc/datasheet.rst`: every row at every corner, written by `make datasheet` from the last signoff run, with the bank tuning and start-up curves
- `DEVELOPERS.md`: rules for working on the project
