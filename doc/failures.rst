Design failures
===============

Each entry gives a failure met while designing pavpierce, its cause and the fix. Figures name the bench and corner that showed them, on the schematic.

Cap bank
--------

Newly switched-on unit stayed off for tens of ns
   In the first osc sweep, code 4 read the frequency of code 0. The switch nodes of a unit that turns on sit at vdd and were discharged only through the 41 kohm pull resistors, about 20 ns for unit 2, and the switch conducts only once they fall. NMOS pull-downs (W = 1 um) gated by the unit's bit were added on both switch nodes. They sit at the unit's virtual ground while on, so they cost no Q.

Pull resistor too weak to hold the switch nodes
   With a very weak pull (1 Gohm in a trial circuit), junction leakage lifted the nodes of an on unit and the switch was only half on, so Q fell to 47. The 41 kohm rppd holds the nodes within microvolts.

Step too large at the cap corners
   A 47 fF step at tt grew to 52.7 fF at the wcs corners (bank_cap bench), because the MIM scales and the switch junctions do not, which is 1.69 % of f0. The step was trimmed to 44.4 fF at tt.

LO buffer
---------

Too little gain at 2.4 GHz
   The first inverters (2 um and 4 um) gave 52 % swing at tt (buffer bench). Both inverters were scaled up (16 um and 28 um PMOS).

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

A vector named c
   In the bank bench, a vector called c collided with the built-in speed of light. It was renamed.
