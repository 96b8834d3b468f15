# pavpierce

pavpierce is a 2.4 GHz single-transistor Pierce LC oscillator on IHP SG13G2 (sg13_lv devices), the local-oscillator core of a low-power 2.4 GHz IoT radio. One NMOS sees the tank between its gate and drain, with C1 = C2 to minimise the critical transconductance, and a 4-bit PMOS cascode current DAC sets its bias from the target gate amplitude through the Bessel ratio Ib = Icrit x I0(x) / (2 I1(x)), x = V / (n UT). A 3-bit switched MIM bank centres the frequency over corners, and an AC-coupled inverter buffer drives the mixer's 100 fF LO load. The 2.932 nH coil (Q = 10) stays off the chip. Every figure holds with the coil alone across tank_g and tank_d. Capacitance added there (pads, ESD, board) lowers f0, and only the margin of bank code 0 above 2.40 GHz can absorb it.

```
                      vdd                               2.932 nH, Q = 10 (off-chip)
                       |                          tank_g o----UUUU----o tank_d
  iref --------[ bias_dac ]-- out --------------------|---------------+-------[ lo_buffer ]--> lo (100 fF)
  bias_en, osc_en, dac[3:0]                           |               |        osc_en
                                  [ cap_bank ] bank[2:0] between tank_g and tank_d
                                  [ pierce_core ] M1 (gate tank_g, drain tank_d), C1, C2, C3
```

## Results

The extracted figures are from the `signoff run signoff/pavpierce.toml` of one `.ci/run` on a clean clone of this version: osc_core drawn and extracted with its wire resistance (216 MOS), lo_buffer as its schematic, at tt (1.20 V, 27 C), ss_hot (1.08 V, 85 C, wcs passives), ss_cold (1.08 V, -40 C, wcs) and ff_cold (1.32 V, -40 C, bcs), and 8 fixed-seed mismatch samples at tt. The schematic column is the first cut's whole run, on the xschem leaves with estimated wire loads, at the first cut's bias (1.16 mA into an M1 of 160 um). Each value is the worst corner, named in brackets.

| Row | Limit | Extracted (worst corner) | Schematic, first cut | Bench |
|---|---|---|---|---|
| f0 from 2.40 GHz at the nearest bank code | at most 1 % | 0.786 % (ss_cold) | 0.464 % (ss_hot) | osc |
| Start-up, osc_en to 90 % of the final amplitude | at most 150 ns | 21.1 ns (ss_hot) | 20.5 ns (ss_hot) | osc |
| Peak gate amplitude, DAC code 8 | 100 to 300 mV | 141.2 mV (ss_hot) to 165.8 mV (ff_cold) | 175.0 to 191.4 mV | osc |
| Amplitude over 8 mismatch samples at tt | 100 to 300 mV | 147.6 to 165.3 mV | 170.6 to 183.6 mV | osc |
| Frequency pushing, 1.08 to 1.32 V, read 7 to 15 ns after each supply step, before the bias and the bank's off units settle, so the settled pushing is larger | at most 40 MHz/V | 5.5 MHz/V (ss_hot) | 25.8 MHz/V (ff_cold) | osc |
| Supply current, buffer included | at most 3.2 mA at tt | 1.91 mA (tt) | 2.08 mA | osc |
| LO swing at the 100 fF load | at least 80 % at tt | 103.5 % (tt) | 103.8 % | osc |
| Buffer loop phase margin | at least 45 deg | 90.2 deg (ss_hot) | 90.2 deg (ss_hot) | buffer (schematic in both) |
| Sigma of the code-8 current, 30 samples | under 4 % (stretch) | 1.79 % (tt) | 2.58 % | dac |
| Phase noise at 1 MHz (model) | at most -108 dBc/Hz | -113.9 dBc/Hz (ss_hot) | not built | model |
| Phase noise at 1 MHz at tt (model) | at most -114 dBc/Hz (stretch) | -115.3 dBc/Hz (tt), met | not built | model |
| Model amplitude against the transistors | at most 15 % | 4.93 % (ss_hot) | not built | model |
| LO swing of the whole IP run by its sequencer from reset | at least 80 % | 88.0 % (ss_hot) | not built | system |
| Sequencer testbench failures (logic) | 0 | 0 of 74,290 checks | not built | seq_sim |
| Sequencer setup and hold slack, slow and fast, 5 % derate (logic) | at least 0 ns | 17.03 ns and 0.108 ns | not built | seq_flow |
| Sequencer route violations (logic) | 0 | 0 | not built | seq_flow |
| Gate amplitude at tt, 150 mV within 10 % (own) | 135 to 165 mV | 157.5 mV (tt) | not built | osc |
| Code 0 above 2.40 GHz (own) | at least 0.25 % | 0.84 % (ss_cold); 4.51 % or more in every sample | 0.38 % (ss_cold) | osc |
| Code 7 below 2.40 GHz (own) | at least 0.25 % | 0.89 % (ff_cold); 4.88 % or more in every sample | 0.88 % (ff_cold) | osc |
| gm / Gmcrit of M1 with the tank lines (own) | at least 1.35 | 1.390 (ss_hot) | 1.413 (ss_hot) | core_op |
| fT of M1 (own) | at least 9.6 GHz | 10.40 GHz (ss_hot) | 14.27 GHz (ss_hot) | core_op |
| Inversion coefficient of M1 (own) | at most 2 | 0.851 (tt) | 1.353 | core_op |
| C1 against C2 with every parasitic (own) | at most 5 % | 0.67 % (ff_cold) | 1.07 % (ss_cold) | core_op |
| Core current at code 8 (own) | 969 to 1071 uA | 995.5 uA (ss_cold) to 1031.7 uA (ff_cold) | not built | dac |
| Least step between neighbouring DAC codes (own) | at least 30 uA | 56.4 uA (ss_hot) | not built | dac |
| Bias settling after bias_en, to 1 % (own) | at most 1000 ns | 509.0 ns (ss_cold) | 610.6 ns (ss_cold) | bias |
| iref pin against the source's reference diode (own) | within 0.7 mV | -0.159 mV (ss_cold) to +0.157 mV (ff_cold) | not built | bias |
| Phase margin of the DAC's regulation loop (own) | at least 45 deg | 71.7 deg (ff_cold) | not built | bias |
| Start-up of the regulation loop from bias_en (own) | at most 1000 ns | 551.6 ns (ss_cold) | not built | bias |
| Largest bank step (own) | at most 1.6 % | 1.52 % (ss_cold) | 1.58 % (ss_cold) | bank |
| Least bank Q, codes 1 to 7 (own) | at least 40 | 75.5 (ss_hot) | 70.5 (ss_hot) | bank |
| LO duty cycle over 8 mismatch samples (own) | 45 to 55 % | 49.51 to 50.43 % | not run | buffer (schematic) |
| DAC share of the 2.4 GHz drain noise (own) | at most 1 dB | 1.285 dB (ff_cold), unmet | 1.572 dB (ff_cold) | core_noise |
| Farthest N+ from a substrate tie (own) | at most 20 um | 8.93 um | no layout | layout_rules |
| Gaps under the wide-line spacing (own) | 0 | 0 | no layout | layout_rules |

Every locked row is met at every corner and sample: the transistor rows on the extracted core, phase noise and model agreement on the model fed by runs of the extracted core at the same corner, and the sequencer's rows on its RTL and routed netlist. Phase noise is an estimate built from ngspice .noise and the Pierce equations, not a periodic noise analysis, because ngspice has none. The drawn blocks' own configurations each pass (`signoff run signoff/CELL.toml`, DRC clean and LVS matched): osc_core's small-signal frequency at the nominal codes is within 0.62 % of 2.40 GHz (ss_cold), pierce_core's transconductance at 1.02 mA is at least 16.0 mS (ss_hot), cap_bank's least Q alone is 60.9 (ss_hot), and bias_dac gives 995.4 to 1031.7 uA at code 8.

The model bench's figures at each corner (model, fed by the extracted osc_core and leaves, CI run; the transistors' amplitude is extracted):

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| bank code nearest 2.40 GHz | 3 | 1 | 1 | 6 |
| Gmcrit of the network (mS) | 10.89 | 11.01 | 10.89 | 10.91 |
| Gmcrit with M1's gds taken out (mS) | 9.66 | 9.85 | 9.92 | 9.71 |
| drain to gate amplitude ratio k | 1.063 | 1.050 | 1.055 | 1.081 |
| Ib, the DAC's current into M1 (uA) | 1019.5 | 996.1 | 991.1 | 1031.1 |
| Icrit = Gmcrit n_eff UT (uA) | 681.1 | 716.5 | 601.8 | 636.5 |
| n_eff | 2.42 | 2.11 | 2.75 | 2.90 |
| chi at the model's amplitude | 1.673 | 1.541 | 1.803 | 1.807 |
| gamma_eq | 1.44 | 1.42 | 1.42 | 1.45 |
| gate amplitude, model on M1's Id(Vg, Vd) surface (mV) | 162.2 | 148.1 | 159.8 | 169.1 |
| gate amplitude, same surface with the drain held (mV) | 140.9 | 129.5 | 143.7 | 148.1 |
| gate amplitude, Bessel ratio with n_eff (mV) | 135.4 | 122.7 | 139.9 | 143.9 |
| gate amplitude, transistors (mV) | 157.4 | 141.2 | 154.8 | 165.7 |
| model against transistors | +3.05 % | +4.93 % | +3.24 % | +2.05 % |
| DAC's share of the drain noise (dB) | 1.37 | 1.34 | 1.28 | 1.40 |
| phase noise at 1 MHz (dBc/Hz) | -115.3 | -113.9 | -116.5 | -116.7 |
| FoM with the core's power, Ib times vdd (dBc/Hz) | -182.1 | -181.1 | -183.7 | -183.0 |
| FoM with the running supply current times vdd (dBc/Hz) | -179.4 | -179.2 | -181.7 | -179.6 |

![osc_core as drawn](doc/plots/osc_core_layout.png)

The whole extracted IP holds 224 MOS devices: 216 in osc_core (102 NMOS and 114 PMOS, with 6,543 wire resistors) and 8 in lo_buffer. One osc run at a corner takes 18,276 time points and 137 to 143 s of CPU, and a mismatch sample 10,014 points and 77 to 94 s (the CI run above). `.ci/run` on a clean clone took 536 s on 8 cores, of which the sign-off of pavpierce took 340 s for its rows and 105 s for its five faults, and 579 s in a second run on a clean clone of the final version, whose figures lie within 0.3 % of these (the LO swing of the system bench at ss_hot read 88.2 % against 88.0 %), since each clone draws and extracts its layouts again.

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
| tank_g, tank_d | analog | coil terminals, the gate and the drain of M1. Every figure holds with the coil alone across tank_g and tank_d. Capacitance added there (pads, ESD, board) lowers f0, and only the margin of bank code 0 above 2.40 GHz can absorb it. |
| iref | analog in | 20 uA sourced into the pin by the radio's bias block; the pin ends in an on-chip NMOS diode and is held at vss while bias_en is low |
| bias_en | digital in | powers the reference, filter and DAC, whose current flows into a dummy |
| osc_en | digital in | steers the settled current into the core and enables the buffer |
| dac[3:0] | digital in | core current in steps of 60 uA over a 540 uA base, nominal code 8 (1020 uA). The specification's rows hold at code 8, and codes 7 to 15 are characterised at tt. The oscillator can fail to start at the lowest codes. |
| bank[2:0] | digital in | coarse tuning, a larger code lowers f0 by about 1.5 % a step |
| lo | digital out | rail-to-rail LO into the 100 fF mixer load |

## Design

**Core.** M1 is one sg13_lv_nmos of W = 220 um, L = 0.13 um in 22 fingers of 10 um, its gate contacted at both ends, diode-connected at DC through the coil. At its nominal current of 1.02 mA it sits at an inversion coefficient of 0.85 (sEKV specific current of 708 nA per square), with fT at 10.73 GHz at tt and 10.40 GHz at ss_hot (core_op, extracted, CI run). The width is set by the ss_hot gm margin: at 200 um the margin was 1.361, and 1.331 with the tank lines' resistance scaled by 1.32 (core_op at ss_hot on the extracted osc_core, runs outside CI, doc/failures.rst). C1 is four cap_cmim of 16.84 um square, C2 four of 16.17 um and C3 one of 9 um. C3 is kept small because the network's Gmcrit grows with the capacitance between gate and drain, and the bank adds to it. C2 is smaller than C1 by the drain-side loads, so that the total gate-side and drain-side capacitances of the extracted core, 2197 fF and 2189 fF at bank code 3, match within 0.4 % (core_op, tt, CI run).

**Bias by the Bessel ratio.** Gmcrit is solved on the small-signal network of the extracted osc_core: core_op injects currents at tank_g and tank_d, builds Y of the whole circuit with the tank lines' resistance, takes M1's gm out as Re(Y21 - Y12), and finds the real transconductance and frequency at which det(Y) vanishes with the coil. n_eff = Ib / (gm UT) and UT come from M1's operating point, whose fingers the bench finds by their nets, since Magic renames them. The Bessel ratio then gives the bias for the 150 mV target:

| Quantity | Value at tt (core_op and osc, extracted, CI run) |
|---|---|
| Gmcrit at bank code 3 | 10.89 mS |
| small-signal gm of M1 | 16.29 mS |
| n_eff | 2.34 |
| UT | 25.86 mV |
| x = V / (n_eff UT) | 2.473 |
| chi = x I0(x) / (2 I1(x)) | 1.623 |
| Icrit = Gmcrit n_eff UT | 0.660 mA |
| Ib from the Bessel ratio | 1.071 mA |
| Ib at code 8 (51 units of 20 uA: 3 per LSB and a base of 27) | 1.020 mA |
| Gate amplitude the Bessel ratio predicts at that Ib | 138.5 mV |
| Gate amplitude of the model on M1's Id(Vg, Vd) surface (model bench) | 162.2 mV |
| Gate amplitude of the transistors (osc) | 157.5 mV |

The Bessel ratio treats M1 as an exponential device with its drain held. The drain swings in antiphase with the gate by the ratio k that the tank sets (about 1.06), and that swing, with M1's output conductance taken out of the linear loss so that it counts once, accounts for most of the difference: on M1's own surface with the drain held, the model gives 140.9 mV, and with the drain swinging 162.2 mV. The nominal current was therefore chosen from the surface model, and the base of the DAC set at 27 units so that gm/Gmcrit keeps 1.35 at ss_hot. Phase noise and FoM against the DAC code are in the datasheet, for a radio that runs a higher code for more margin.

**Cap bank.** Three binary units, each a pair of cap_cmim (9.19, 12.93 and 18.24 um square) mirrored about the axis between the tank lines, with an NMOS switch (64, 128 and 256 um in 9, 13 and 17 fingers) between them on that axis. Off units have both switch nodes pulled to vdd through 41 kohm rppd, and on units are pulled to vss by small NMOS. The step between neighbouring codes is 1.37 to 1.51 % of f0 over the corners, and the bank's least Q is 75.5 at ss_hot (bank, extracted cap_bank in the extracted osc_core, CI run).

**Bias DAC.** Every PMOS source is a unit finger of 3 um by 0.5 um carrying 20 uA, and all of them sit in one interdigitated row of 76 fingers with a shorted dummy at each end: the reference in the middle, 3, 6, 12 and 24 units gate-switched by dac[0] to dac[3], and an always-on base of 27 units behind a switch of its own on bias_en. Code 8 is 51 units, 1020 uA from a 20 uA reference, and the LSB of 60 uA is 5.9 % of it. The radio's block sources iref into the pin, which ends in an NMOS diode (24 um by 3 um in two fingers) that copies the block's own reference device, so the pin sits at that device's diode voltage (within 0.16 mV at every corner, bias bench on the extracted leaves, CI run). A matched NMOS mirror with a cascode draws the PMOS reference's current, and a switch holds the pin at vss while bias_en is low. The reference's cascode is biased apart from a narrow diode, which keeps 30 mV or more above saturation across the reference at every corner (operating points of the schematic DAC, read outside the benches), and an error amplifier holds the units' common drain x at the reference's drain xr by driving the steering cascodes' gate. The 4.4 pF cap_cmim on that gate grounds it at 2.4 GHz and sets the loop's dominant pole (phase margin 71.7 to 118.3 deg, loop settled 335 to 552 ns after bias_en, bias bench on the extracted leaves, CI run). A 230 kohm rppd and 5.2 pF cap_cmim filter the gate line, bypassed while osc_en is low. A cascode pair (160 um by 0.13 um each, in 20 um fingers) steers the summed current to tank_d or to a dummy NMOS of M1's width and current density. The DAC's noise at 2.4 GHz raises the drain noise by 1.23 to 1.28 dB on the extracted leaves and 1.28 to 1.40 dB on the extracted osc_core (core_noise and model, CI run, see Open items). The schematic is written by `scripts/bias_dac_schematic.py` from its device table.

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

SETTLE covers the bias bench's slowest settling (509.0 ns at ss_cold, extracted) and the slowest start-up of the DAC's regulation loop (551.6 ns at ss_cold) with 80 % margin, and START the start-up row's 150 ns. A stop always completes, so `bias_en` falls one cycle after `osc_en`. If `run` rises during STOP, the sequence starts again from OFF.

`make seq_sim` runs the testbench (`benches/seq_tb.sv`) in Icarus. It compares the three outputs with a reference model every cycle over directed and fixed-seed random `run` sequences, asserts `rst_n` between clock edges, and fails on any output that is not 0 in reset or is unknown after it. `make seq_flow` takes the design through the stock OpenROAD flow on ihp-sg13g2 (`flow/`) and times the routed design in OpenSTA at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) standard-cell corners with a 5 % derate.

| Figure (logic, CI run) | Value | Limit |
|---|---|---|
| Testbench failures (74,290 checks) | 0 | 0 |
| Worst setup slack (slow) | 17.03 ns | at least 0 |
| Worst hold slack (fast) | 0.108 ns | at least 0 |
| Route violations (router, fresh check, antennas) | 0 | 0 |

The flow's SPEF comes from the platform's single extraction rule set, so both corners use typical wire RC, and the 5 % derate covers the wire delays too.

## Whole IP with its sequencer

`benches/system.sp` runs the whole IP with its sequencer in one ngspice run, from reset to a running LO. pavpierce_seq runs in Icarus inside d_cosim, compiled by `make cosim` from `rtl/pavpierce_seq.sv` and the wrapper `benches/seq_cosim.sv`, which packs its ports into one input and one output vector and gives the logic its timescale. The 32 MHz clock, rst_n and run are sources with real edges that reach the logic through adc_bridge, and bias_en and osc_en reach the IP through dac_bridge and the kit's sg13g2_buf_1 at transistor level on the IP's vdd. DAC code 8 and bank code 3 are set on pins through 1 kohm, and the run ends 6 ns after ready. The step is not capped while the bias settles (2 ns at most), and the deck restores ngspice's trtol, which any code model cuts to 1. The deck selects KLU for the extracted RC network. The bench prints the times of bias_en, osc_en and ready, the time points, the CPU time, and lo_swing_pct, the least LO peak-to-peak at the 100 fF load over four 1 ns windows after ready, as a share of vdd. If ready does not rise before that window, the bench gives no passing figure.

| Corner | LO swing | ready after run | Time points | CPU |
|---|---|---|---|---|
| tt | 103.1 % | 1162 ns | 10,053 | 103 s |
| ss_hot | 88.0 % | 1162 ns | 6,588 | 63 s |
| ss_cold | 100.8 % | 1162 ns | 8,310 | 87 s |
| ff_cold | 102.3 % | 1162 ns | 12,101 | 128 s |

These figures are from the CI run of the results table, on osc_core extracted with wire resistance.

## Benches

| Bench | Kind | What it measures | CPU per run (extracted, CI run) |
|---|---|---|---|
| osc | Python command (`benches/osc.py`), on osc_core and lo_buffer | Settles the bias by an operating point with osc_en low and checks it, takes each bank code's frequency from the small-signal determinant of the same netlist, runs one transient from the settled bias at the code nearest 2.40 GHz, then moves the supply between 1.08 and 1.32 V. Trapezoidal integration at a 4 ps step, at most 20,000 time points. | 137 to 143 s; a mismatch sample 77 to 94 s |
| core_op | Python command, on osc_core and lo_buffer | M1's operating point, Gmcrit from the two-port Y, the tank's capacitances, and the Bessel bias | 19 to 25 s |
| core_noise | Python command, on the leaves | drain noise at 2.4 GHz with and without the DAC and buffer | 1 to 2 s |
| dac | DC deck | core current at every code | 3 to 4 s |
| bias | Python command, transient and AC decks on the leaves | settling after bias_en from a supply ramp, the hand-over at osc_en, the iref pin powered down and running, and the regulation loop's phase margin and start-up | 26 to 29 s |
| bank | AC deck | the bank's capacitance and Q per code, and each code's small-signal frequency | 36 to 44 s |
| buffer | AC and transient deck | loop gain of the resistor feedback, loading of the tank, swing, duty cycle and current | 4 s |
| layout_rules | Python command (`scripts/layout_rules.py`), no corners | the farthest distance from any part of N+ active outside NWell to a contacted substrate tie, and the gaps under the wide-line spacing, on every drawn cell | 15 s |
| model | Python command (`benches/model.py`), on osc_core, lo_buffer and the three leaves | the tank per bank code, M1's operating point, Id(Vg, Vd) surface and drain noise, the model's Gmcrit, amplitude and phase noise at the code nearest 2.40 GHz, and one transient there at a 10 ps step | 64 to 89 s |
| system | transient deck (`benches/system.sp`), on osc_core and lo_buffer with pavpierce_seq in Icarus | the whole IP with its sequencer from reset to a running LO, and the LO swing after ready | 63 to 128 s |
| seq_sim | Python command, no corners | the sequencer's Icarus testbench | 0.5 s |
| seq_flow | Python command, no corners | the stock OpenROAD flow and OpenSTA at the slow and fast corners | 54 s |
| core_small, core_leaf, bank_leaf, dac_leaf | decks of the drawn blocks' own configurations | one row on each drawn block alone | |

Frequencies are read with trapezoidal integration at 4 ps. An ideal 2.932 nH and 1.500 pF ring at these settings reads 2399.17 MHz (tests/test_ring.py), and on the first cut the osc bench at tt read, on the schematic, 2399.27 MHz at 4 ps and 2399.81 MHz at 2 ps (0.022 % apart, `make osc-half-step`). Each bench prints its CPU time as cpu_s: a Python command the CPU time of its ngspice runs, and a plain deck ngspice's elapsed time, which stands for CPU time on one thread. The decks on osc_core extracted with wire resistance select KLU, which factors its RC network several times faster than ngspice's default Sparse (one osc run at tt took 146 s against 452 s, with the same figures). The Python benches rerun a deck with Sparse where KLU's operating point fails. The .noise decks keep Sparse, since KLU breaks .noise, and so does the bias deck on the leaves, which are extracted with capacitance only.

## Model

`model/pierce.py` holds the Pierce equations of "Low-power radio design for the IoT", Exercise 10, Problem 1, tested on its worked example, and three additions for the design. It solves the small-signal network (coil, tank capacitances and losses at the ports) for f0, Gmcrit and the drain to gate amplitude ratio k, finds the gate amplitude on M1's own tabulated Id(Vg, Vd) surface, and estimates phase noise from kT, gamma, the effective tank Q and the capacitive divider. The large-signal solution swings the gate by V cos(theta) and the drain by k V in antiphase about a common mean (the coil carries no DC), and balances the mean drain current against Ib and its fundamental against Gmcrit V, where Gmcrit is that of the network with M1's output conductance taken out, since the surface holds it. The model bench (`make model CORNER=...`) feeds it from simulations at the corner on osc_core extracted with resistance: the tank per bank code and M1's operating point, a .dc sweep of the drawn pierce_core over gate and drain, and the .noise of the core with the DAC and buffer attached. It picks the bank code whose network lies nearest 2.40 GHz and runs one transistor transient there for the model_agreement row, and prints the FoM both for the core's power (Ib times vdd) and for the running supply current. The model lies 2.0 to 4.9 % above the transistors (CI run). With the previous DAC at 1.19 mA into an M1 of 200 um it lay 0.4 % above at tt, and with the regulated DAC at 1.0 mA into the same M1 3.2 % above (runs of the model bench outside CI), so the offset came with the DAC or the lower current. Its cause is not analysed. `doc/porting.rst` compares the worked example's weak-inversion assumptions with sg13_lv.

## Layout

Each drawn cell is a short Magic script, `layout/CELL.tcl`, that places the kit's device generators and paints its wires (`make layouts`, which also adds the EXTBlock layer that Magic leaves out of rppd resistors). Each is signed off as an analog block by `signoff run signoff/CELL.toml`: DRC with the kit's KLayout deck, LVS with Magic and netgen, and one row on the extracted netlist. osc_core is extracted with wire resistance, the leaves with capacitance.

| Cell | Size (um) | Content |
|---|---|---|
| pierce_core | 120 by 48.4 | M1 in a substrate-tie ring between C1 and C2, C3 beside it, vss on the MIMs' top plates |
| cap_bank | 120 by 68.2 | three units, each pair of MIMs mirrored about the axis with its switch on the axis |
| bias_dac | 119.5 by 92 | one interdigitated row of 3 um unit fingers with a dummy at each end, the reference in the middle |
| osc_core | 127 by 240.1 | the bank at the origin, the core above it under the coil terminals, the DAC below, and the tank lines on TopMetal2 |

osc_core places the three leaves on one axis. The tank lines run on TopMetal2 over the bank's edges to the core's C1 and C2 plates and up to the coil terminals tank_g and tank_d at the top edge, with vss between them on a spine through every leaf. The loop from the coil terminals through M1 and C1, C2 to the vss return is budgeted at 0.15 ohm as extracted, and core_op's gm/Gmcrit row runs on the extracted netlist, so it sees the lines. The bank's code pins run on Metal2 tracks of 1 um pitch to columns on the left edge, and every digital pin, iref and vdd leave at the bottom edge.

bias_dac is 119.5 um by 92 um with its origin at the bottom edge on the stack's axis. The unit row of 76 fingers runs across the middle, with its gate buses below it and the vdd and x buses above, the bits and the base spread evenly over each half and mirrored about the reference. The iref mirror row (12 um by 3 um fingers), the error amplifier and the bias diodes lie below the row, and the switches along the bottom edge. The filter resistor runs as ten 45 um segments above the row at the left, the dummy NMOS (five 44 um fingers) above it, and the steering pair at the top right. The eight MIM capacitors cover the row and the lower half, with vdd on their top plates, and every NMOS has its own substrate-tie ring. Nets reach their Metal3 tracks by Metal2 stubs, and the script packs nets whose stubs do not overlap onto one track. The layout extracts as 143 MOS (111 PMOS and 32 NMOS), 10 rppd and 8 cap_cmim, and the drawn DAC gives 995.4 to 1031.7 uA at code 8 over the four corners (dac_leaf, extracted, CI run).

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

`make crossings` runs core_op, bank, dac, bias, buffer and osc outside CI at four crossings that the CI corners leave out: fast and hot at the low supply (ff, 85 C, 1.08 V), slow transistors and cold with fast passives, fast transistors and hot with slow passives, and ss_hot with every extracted wire resistance of osc_core scaled by 1.32, the high metal corner at 85 C. `doc/crossings.rst` records every figure, failures too, with the command that made it. Every row is met at every crossing except core_gm_margin at ff, 85 C, 1.08 V (1.340, see Open items) and the buffer's typical-only current budget at ff, 85 C, 1.32 V. With the wires scaled by 1.32, gm/Gmcrit is 1.360 at ss_hot.

## Faults

Five planted faults, each a patch in `tests/faults/` that signoff applies to a copy, must be caught by a row at every corner where it runs: dac_swapped_bits (bits 0 and 1 of the DAC swapped in its layout, caught by dac_monotonic), c2_side_slip (C2 drawn at 14.17 um a side instead of 16.17 um, which moves the model's Gmcrit and amplitude, caught by core_op's core_balance), lu_b_far_part (the DAC's dummy drawn without its tie ring, so that part of its N+ lies 41 um from a tie, caught by layout_rules' lu_b_reach), wide_metal_gap (osc_core's bank tracks 0.22 um apart, caught by layout_rules' wide_metal), and seq_osc_early (osc_en raised together with bias_en, caught by seq_sim).

## Open items

`signoff/pending` lists every row that is unmet and every part not built yet.

The DAC's share of the drain noise is 1.23 to 1.28 dB on the extracted leaves (core_noise) and 1.28 to 1.40 dB on the extracted osc_core as the model bench reads it, at every corner, against the 1 dB budget (CI run). The redesigned DAC did not raise it. Three attempts are recorded in `doc/failures.rst`, and the row is out of reach in the stack's headroom: at ss_cold the two PMOS have 0.51 V between them, and 1 dB would need about 0.4 V of saturation voltage in the device that the drain sees at 2.4 GHz. The model's phase noise includes this share through gamma_eq and still meets -108 dBc/Hz with 5.9 dB to spare.

At the corner crossing of fast transistors at 85 C and 1.08 V with fast passives, core_op gives gm/Gmcrit 1.340 against the own row's 1.35 (`make crossings`, `doc/crossings.rst`). The oscillator there meets every osc row, and the case is listed. The DAC's code-8 current holds 1016.0 to 1026.7 uA at the three crossings, within the 5 % of ib_nominal, so the earlier miss at fast transistors, 85 C and 1.32 V is mended. At that crossing the buffer draws 1160 uA against its 900 uA typical budget, which the configuration binds at tt alone.

Two of the kit's rules are weaker than the specification's, so they stay open as 'tool:' rows with the own check standing in: the kit's LU.b passes an N+ area with any part within 20 um of a tie (layout_rules' lu_b_reach holds every part), and its M2.e misses the gap between two wide lines (layout_rules' wide_metal holds it).

The model lies 2.0 to 4.9 % above the transistors at every corner, within the 15 % of model_agreement and the project's aim of 5 %, and the cause of that offset is not analysed. At the nominal code the stretch phase-noise row is met at tt (-115.3 dBc/Hz). The fine varactor tune and the complementary cross-coupled variant are not built.

## Documents

- `doc/datasheet.rst`: every row at every corner, the model's figures and the figures against the DAC code at tt, written by `make datasheet` from the last signoff run and `make amplitude-sweep`, with the bank tuning, start-up, amplitude, phase-noise and layout plots
- `doc/crossings.rst`: the corner crossings, written by `make crossings`
- `doc/porting.rst`: which of the worked example's weak-inversion assumptions hold in sg13_lv at 2.4 GHz
- `doc/design_review.rst`: the review of the plan, one row per finding with the test or run that covers it
- `doc/failures.rst`: design failures met on the way, with cause and fix
- `DEVELOPERS.md`: rules for working on the project
