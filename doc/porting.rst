Porting the weak-inversion Pierce to sg13_lv
============================================

pavpierce takes its bias from the Bessel ratio Ib = Icrit x I0(x) / (2 I1(x)), with Icrit = Gmcrit n UT and x = V / (n UT), as in "Low-power radio design for the IoT", Exercise 10, Problem 1. The worked example assumes a device in weak inversion with a slope factor n = 1.3, a noise factor gamma = 1.2 and UT = 25.87 mV. In sg13_lv at 2.4 GHz the weak-inversion slope factor n0 is close to the example's (1.25 to 1.49), but M1 is biased at an inversion coefficient of 1.36, where n_eff = Ib / (gm UT) is 2.4 to 3.3 and replaces n. M1 alone has a gamma near 0.8, while the drain noise with the DAC and buffer attached gives a gamma_eq near 1.5. UT holds at 27 C only, and the tank's effective Q is 8.3 to 8.6 against the coil's 10. The sections below give each figure per corner, and why M1 does not sit in weak inversion.

Every figure below comes from the model bench (``signoff sim signoff/pavpierce.toml model --corner CORNER``) on osc_core extracted with wire resistance, beside the drawn pierce_core, cap_bank and bias_dac and the lo_buffer schematic, unless the text names another bench, and the model bench of the CI run (`signoff run`) gave the same figures to the digits shown. These are model figures, except the transistors' amplitude, which is extracted. The slope factor n0 is read from the bench's .dc sweep of the drawn pierce_core, as the least value of 1 / (UT dln(Id)/dVg) where the drain current lies between 1e-5 and 1e-3 of the bias current (IC of about 1e-5 to 1e-3).

Assumptions against sg13_lv
---------------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Example
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Holds
   * - n0, weak-inversion slope factor
     - 1.3
     - 1.38
     - 1.25
     - 1.29
     - 1.49
     - roughly (1.25 to 1.49)
   * - n_eff = Ib / (gm UT) at the bias
     - 1.3
     - 2.77
     - 2.41
     - 3.14
     - 3.34
     - no
   * - gamma of M1 alone at 2.4 GHz
     - 1.2
     - 0.80
     - 0.81
     - 0.81
     - 0.79
     - no, lower
   * - gamma_eq with the DAC and buffer attached
     - 1.2
     - 1.52
     - 1.51
     - 1.49
     - 1.53
     - no, higher
   * - UT
     - 25.87 mV
     - 25.86 mV
     - 30.86 mV
     - 20.09 mV
     - 20.09 mV
     - at 27 C only
   * - Effective tank Q
     - 10
     - 8.33
     - 8.43
     - 8.58
     - 8.32
     - no, lower

**Slope factor.** In weak inversion sg13_lv stays near the example's slope factor (1.25 at ss_hot to 1.49 at ff_cold), so n = 1.3 is a fair figure for a device biased there. M1 is not, and its operating point gives n_eff = Ib / (gm UT) between 2.41 and 3.34, about twice n0. n_eff replaces n in Icrit and in x for the nominal DAC code. Even with n_eff the Bessel ratio stays 12 to 16 % below the transistors (amp_bessel_mv against amp_tran_mv), because M1's transfer curve above its bias rises more gently than an exponential. The model therefore balances the currents on M1's own transfer curve from the drawn leaf (amp_model_mv), which comes within 9 to 12 % of the transistors. The Bessel ratio with n0 lands 3 to 9 % above them, which is a coincidence of two errors rather than a model.

**Noise factor.** M1 alone gives gamma near 0.8 at 2.4 GHz in moderate inversion (the drawn pierce_core fed by a noiseless current), below the example's 1.2. With the DAC steered into the core and the buffer attached, the drain sees about 1.5 times 4kT gm, since the DAC's PMOS output adds its own channel noise at 2.4 GHz (dac_noise_db of 1.39 to 1.50 dB). The phase-noise estimate uses gamma_eq.

**Thermal voltage.** UT = 25.87 mV holds at room temperature only. The model takes UT from the die temperature of each corner, 30.9 mV at 85 C and 20.1 mV at -40 C.

**Tank loss.** The example's tank has the coil's Q of 10 alone. The network at the ports also holds the bank's switches, M1's own output conductance (about 1.1 mS at tt), the DAC's output and the buffer's input. The model takes an effective Q from its network solution, the Q at which the closed form gives the network's Gmcrit, which is 8.3 to 8.6.

Inversion level
---------------

M1 runs at an inversion coefficient of about 1.36 at tt (core_op at tt, extracted: 1.19 mA in W/L = 1230 with the sEKV specific current of 708 nA per square), the edge of moderate inversion, where the worked example assumes IC well below 0.1. The level was moved up for three reasons.

* Device capacitance. At 1.19 mA, IC 0.1 would need a W/L near 17,000, fourteen times M1's. M1's gate capacitance is about 190 fF (gm / (2 pi fT) with fT = 14.7 GHz and gm = 17.2 mS, core_op at tt). Scaled with the width, and allowing for the lower gate capacitance per um in weak inversion, the wider device would put 1.3 to 2.6 pF on the gate, of the order of C1 itself (2268 fF at tt, model bench), and a similar share of junction and overlap capacitance on the drain. The tank would then be made largely of device capacitance that moves with bias, supply and corner.
* fT. The same widening raises gm only by about n_eff / n0 while it multiplies the capacitance, so fT would fall to the order of f0 (about 3.5 GHz by the same scaling), where the channel's non-quasi-static delay shifts the phase of gm. M1 keeps fT at 6 f0 at tt.
* gm margin at ss_hot. UT rises by 19 % and mobility falls at ss_hot, so gm at a fixed current falls. At IC 3 to 5 the margin gm / Gmcrit fell below the 1.35 target there. At IC 1.36 the model bench reads gm / Gmcrit = 1.43 at ss_hot (Re(Y21 - Y12) of 15.4 mS against a network Gmcrit of 10.75 mS).

The cost is n_eff. Icrit = Gmcrit n_eff UT is 786 uA at tt, where n0 would give 391 uA, so the core needs about twice the weak-inversion current for the same amplitude.
