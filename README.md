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

Every figure is from the schematic (xschem leaves netlisted into SPICE, with junction areas and the estimated wire loads of `spice/pavpierce.spice`), from one run of `signoff run signoff/pavpierce.toml` at tt (1.20 V, 27 C, typical passives). No layout exists yet. The bench named is the one that printed the figure.

| Figure | Value | Limit | Bench |
|---|---|---|---|
| f0 at bank code 3 | 2399.27 MHz (0.030 % from 2.40 GHz) | within 1 % | osc |
| Peak gate amplitude, DAC code 8 | 181.9 mV | 100 to 300 mV | osc |
| Amplitude over 8 mismatch samples | 170.6 to 183.6 mV | 100 to 300 mV | osc |
| Start-up, osc_en to 90 % of the final amplitude | 16.0 ns | at most 150 ns | osc |
| Frequency pushing, 1.08 to 1.32 V | 22.5 MHz/V | at most 40 MHz/V | osc |
| Supply current, buffer included | 2.08 mA | at most 3.2 mA | osc |
| LO swing at the 100 fF load | 103.8 % of vdd | at least 80 % | osc |
| Buffer loop phase margin, the lower of its two loops | 96.5 deg | at least 45 deg | buffer |
| Core current at code 8 | 1178.7 uA | | dac |
| Sigma of the code-8 current over 30 mismatch samples | 2.58 % | under 4 % (stretch) | dac |
| gm / Gmcrit of M1 | 1.48 | at least 1.35 (own) | core_op |
| fT of M1 | 14.4 GHz | at least 9.6 GHz (own) | core_op |
| Bias settling after bias_en, to 1 % | 290 ns | at most 1 us (own) | bias |
| DAC share of the 2.4 GHz drain noise | 1.55 dB | at most 1 dB (own), unmet | core_noise |

Phase noise and model agreement come from the model bench, which is not built yet, so those rows have no figure. At the other three corners every row with a bench is met except the DAC's noise share (see Open items), and `doc/datasheet.rst` gives every corner.

## Set-up and use

pavpierce needs ngspice, xschem, the IHP SG13G2 PDK at `$PDK_ROOT/ihp-sg13g2`, GNU make, Python 3 with venv, and `signoff`, the project's sign-off tool, on the path. The Python packages of `requirements.txt` (numpy, scipy, pytest, matplotlib) are installed by make into `build/venv`.

Run the oscillator at the typical corner and print its figures:

    make osc

Pass the tests (pytest of the measurement code and model, then the whole sign-off):

    make test

`make BENCH CORNER=ss_hot` runs one bench at one corner (benches: osc, dac, bias, core_op, core_noise, bank, buffer, layout_rules). `make osc-half-step` reruns the oscillator at a 2 ps step. signoff's last line is its verdict, and only SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which `make test` prints through CI.

## Ports

| Port | Kind | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| tank_g, tank_d | analog | coil terminals, the gate and the drain of M1 |
| iref | analog in | 20 uA drawn out of the pin by the radio's bias block |
| bias_en | digital in | powers the reference, filter and DAC, whose current flows into a dummy |
| osc_en | digital in | steers the settled current into the core and enables the buffer |
| dac[3:0] | digital in | core current in steps of 145 uA, nominal code 8 |
| bank[2:0] | digital in | coarse tuning, a larger code lowers f0 by about 1.5 % a step |
| lo | digital out | rail-to-rail LO into the 100 fF mixer load |

## Design

**Core.** M1 is one sg13_lv_nmos of W = 160 um, L = 0.13 um in 80 fingers, diode-connected at DC through the coil. At its nominal current of 1.18 mA it sits at an inversion coefficient of 1.35 (sEKV specific current of 708 nA per square), with fT at 14.4 GHz. C1 (37 um square), C2 (36 um) and C3 (9 um) are cap_cmim. C3 is kept small because the small-signal network's Gmcrit grows with the capacitance between gate and drain, and the bank adds to it. C2 is smaller than C1 by the drain-side loads, so that the total gate-side and drain-side capacitances, 2395 fF and 2377 fF, match within 0.8 % (core_op, tt).

**Bias by the Bessel ratio.** Gmcrit is solved on the small-signal network: core_op injects currents at tank_g and tank_d, builds Y of the whole circuit, takes M1's gm out, and finds the real transconductance and frequency at which det(Y) vanishes. n_eff = Ib / (gm UT) and UT come from M1's operating point. Its post script then applies the Bessel ratio for the 150 mV target:

| Quantity | Value at tt |
|---|---|
| Gmcrit at bank code 3 | 11.07 mS |
| n_eff | 2.78 |
| UT | 25.86 mV |
| x = V / (n_eff UT) | 2.085 |
| chi = x I0(x) / (2 I1(x)) | 1.466 |
| Icrit = Gmcrit n_eff UT | 0.797 mA |
| Ib from the Bessel ratio | 1.168 mA |
| Ib at code 8 (29 fingers per LSB, 145 uA) | 1.179 mA |
| Gate amplitude the Bessel ratio predicts at that Ib | 152.5 mV |
| Gate amplitude of the transistors (osc) | 181.9 mV |

The transistor amplitude is 19 % above the Bessel prediction with n_eff, because M1 near moderate inversion limits more gently than the exponential law assumes. The model that will be compared with the transistors must account for that.

**Cap bank.** Three binary units, each a pair of cap_cmim (8.76, 12.33 and 17.39 um square) with an NMOS switch between them at the unit's virtual ground. Off units have both switch nodes pulled to vdd through 41 kohm rppd, and on units are pulled to vss by small NMOS. The step between neighbouring codes is 1.30 to 1.55 % of f0 at tt (bank), and the bank's Q is at least 91 there.

**Bias DAC.** A PMOS reference diode with its own cascode takes iref, an NMOS clamp holds the pin near the sink's diode voltage, and a 200 kohm rppd and 5.8 pF cap_cmim filter the gate line, bypassed while osc_en is low. Four binary PMOS sources (29, 58, 116 and 232 fingers of L = 0.5 um) are gate-switched by dac[3:0]. A cascode pair steers the summed current to tank_d or to a dummy NMOS the size of M1, and the cascode bias tracks the core's drain voltage to keep the source devices' headroom.

**LO buffer.** Two 38 fF cap_cmim couple tank_d separately into the NMOS and PMOS gates of stage 1. A divider from osc_en sets the NMOS gate at two thirds of osc_en, and the PMOS self-biases through a 52 kohm rppd, so that stage 1 keeps its gain at 1.08 V where VTn + |VTp| is close to vdd. Stage 2 is AC-coupled and self-biased at its own trip point, and stage 3 drives lo. osc_en low leaves the buffer with leakage only and lo at vss. The buffer loads the tank with 32.8 fF and 137 uS at tt (buffer).

## Benches

| Bench | Kind | What it measures |
|---|---|---|
| osc | Python command (`benches/osc.py`) | Settles the bias by an operating point with osc_en low, sweeps the bank code in one transient, restarts from the settled bias at the code nearest 2.40 GHz, then moves the supply between 1.08 and 1.32 V. Trapezoidal integration at a 4 ps step, at most 150,000 time points. |
| dac | DC deck | core current at every code |
| bias | transient deck | settling after bias_en, the hand-over at osc_en, the iref pin with bias_en low |
| core_op | AC deck | M1's operating point, Gmcrit and the tank's capacitances, and the Bessel bias |
| core_noise | noise deck | drain noise at 2.4 GHz with and without the DAC and buffer |
| bank | AC deck | the bank's capacitance and Q per code, and each code's small-signal frequency |
| buffer | AC and transient deck | loop gain of the resistor feedback, loading of the tank, swing, duty cycle and current |
| layout_rules | Python command (`scripts/layout_rules.py`), no corners | the farthest distance from any part of N+ active outside NWell to a contacted substrate tie, per drawn cell and worst (LU.b) |

Frequencies are read with trapezoidal integration at 4 ps. An ideal 2.932 nH and 1.500 pF ring at these settings reads 2399.17 MHz, and the osc bench at tt read 2399.27 MHz at 4 ps and 2399.81 MHz at 2 ps (0.022 % apart, `make osc-half-step`). Each bench prints its CPU time as cpu_s. An osc run at a corner took 88 to 91 s of CPU, a mismatch sample 77 to 79 s, and each of the other benches 6 s or less (bias 4.2 to 5.4 s, buffer 3.3 to 3.5 s, core_op 1.3 to 1.7 s, the others under 1 s).

## Open items

`signoff/pending` lists every row that is unmet and every part not built yet. The main ones: the model bench (phase noise and model agreement), the sequencer and its system bench, the layouts with their own check of LU.b and wide-metal spacing, and the porting note. When the layouts are drawn, they must include a parent cell that places and wires pierce_core, cap_bank and bias_dac up to the coil terminals, extracted with the resistance of the tank lines, and the transistor rows must run on that netlist. A script of the project's own must measure LU.b and the wide-metal spacing rules on the finished geometry, in CI, beside the kit's deck.

The DAC's share of the drain noise is 1.54 to 1.57 dB at every corner against the 1 dB budget. The slow corners use bank code 0, the top of the range, and land 0.38 to 0.46 % above 2.40 GHz.

## Documents

- `doc/design_review.rst`: the review of the plan, one row per finding with the test or run that covers it
- `doc/failures.rst`: design failures met on the way, with cause and fix
- `doc/datasheet.rst`: every row at every corner, written by `make datasheet` from the last signoff run, with the bank tuning and start-up curves
- `DEVELOPERS.md`: rules for working on the project
