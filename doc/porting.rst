Porting the weak-inversion Pierce to sg13_lv
============================================

pavpierce takes its bias from the Bessel ratio Ib = Icrit x I0(x) / (2 I1(x)), with Icrit = Gmcrit n UT and x = V / (n UT), as in "Low-power radio design for the IoT", Exercise 10, Problem 1. The worked example assumes a device in weak inversion with a slope factor n = 1.3, a noise factor gamma = 1.2 and UT = 25.87 mV. In sg13_lv at 2.4 GHz the weak-inversion slope factor n0 is close to the example's (1.25 to 1.49), but M1 is biased at an inversion coefficient of 0.85, where n_eff = Ib / (gm UT) is 2.1 to 2.9 and replaces n. M1 alone has a gamma near 0.8, while the drain noise with the DAC and buffer attached gives a gamma_eq near 1.4. UT holds at 27 C only, and the tank's effective Q is 8.3 to 8.4 against the coil's 10. The sections below give each figure per corner, and why M1 does not sit in weak inversion.

Every figure below comes from the model bench (``signoff sim signoff/pavpierce.toml model --corner CORNER``) on osc_core extracted with wire resistance, beside the drawn pierce_core, cap_bank and bias_dac and the lo_buffer schematic, unless the text names another bench. The figures are those of the model bench in the CI run of the README's results (`signoff run`). These are model figures, except the transistors' amplitude, which is extracted. The slope factor n0 is read from the bench's .dc sweep of the drawn pierce_core at the operating drain voltage, as the least value of 1 / (UT dln(Id)/dVg) where the drain current lies between 1e-5 and 1e-3 of the bias current (IC of about 1e-5 to 1e-3).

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
     - 2.42
     - 2.11
     - 2.75
     - 2.90
     - no
   * - gamma of M1 alone at 2.4 GHz
     - 1.2
     - 0.78
     - 0.78
     - 0.80
     - 0.78
     - no, lower
   * - gamma_eq with the DAC and buffer attached
     - 1.2
     - 1.44
     - 1.42
     - 1.42
     - 1.45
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
     - 8.37
     - 8.33
     - 8.43
     - 8.35
     - no, lower

**Slope factor.** In weak inversion sg13_lv stays near the example's slope factor (1.25 at ss_hot to 1.49 at ff_cold), so n = 1.3 is a fair figure for a device biased there. M1 is not, and its operating point gives n_eff = Ib / (gm UT) between 2.11 and 2.90, about twice n0. n_eff replaces n in Icrit and in x for the nominal DAC code. Even with n_eff the Bessel ratio stays 9.6 to 14.0 % below the transistors (amp_bessel_mv against amp_tran_mv). Only 2.6 to 4.8 % of the transistors' amplitude comes from the shape of M1's transfer curve near moderate inversion, which rises more gently than an exponential above the bias. The rest came from holding M1's drain still, as the Bessel ratio does, and is explained under Large-signal amplitude below. The model therefore balances the currents on M1's own Id(Vg, Vd) surface from the drawn leaf (amp_model_mv), with the drain swinging, which lies 2.0 to 4.9 % above the transistors. The Bessel ratio with n0 lands 3.5 to 11.1 % above them, which is a coincidence of two errors rather than a model.

**Noise factor.** M1 alone gives gamma near 0.8 at 2.4 GHz near moderate inversion (the drawn pierce_core fed by a noiseless current), below the example's 1.2. With the DAC steered into the core and the buffer attached, the drain sees about 1.4 times 4kT gm, since the DAC's PMOS output adds its own channel noise at 2.4 GHz (dac_noise_db of 1.28 to 1.40 dB). The phase-noise estimate uses gamma_eq.

**Thermal voltage.** UT = 25.87 mV holds at room temperature only. The model takes UT from the die temperature of each corner, 30.9 mV at 85 C and 20.1 mV at -40 C.

**Tank loss.** The example's tank has the coil's Q of 10 alone. The network at the ports also holds the bank's switches, M1's own output conductance (1.13 mS at tt), the DAC's output and the buffer's input. The model takes an effective Q from its network solution, the Q at which the closed form gives the network's Gmcrit, which is 8.33 to 8.43. The phase-noise estimate uses this Q with every loss in it, while the amplitude solution takes M1's output conductance back out of the network, since M1's surface holds it.

Large-signal amplitude
----------------------

The model finds the gate amplitude on M1's own drain current Id(Vg, Vd), which the model bench sweeps on the drawn pierce_core in one .dc over the gate (0.6 V either side of the operating point, 5 mV steps) and the drain (at least |k| times that, 10 mV steps). The gate swings as Vg0' + V cos(theta) about a mean gate voltage Vg0' that the solution finds. The drain swings in antiphase as the real part of Vg0' - k V exp(j theta), where k is the ratio of drain to gate amplitude that the network sets at the oscillation. The coil carries no DC current, so the mean drain voltage equals the mean gate voltage, and the solution moves both. The amplitude is found where the mean drain current equals Ib and the fundamental in phase with the gate equals Gmcrit' V. Gmcrit' is the network's Gmcrit with M1's output conductance gds taken out of the drain-side loss G2, because the surface already holds gds, so it counts once.

k follows from the gate's row of the network with the coil, k = Y11 / Y12, since no transistor current enters the gate. Its magnitude is near C1 / C2 = 1 (1.05 to 1.08), and the drain lags the exact antiphase by 15.5 to 17.1 deg because of the losses at the gate and in the coil (G1 is 2.0 mS at tt). The model keeps the phase, so the drain's quadrature part moves along the trajectory, and only the fundamental in phase with the gate is balanced. The quadrature fundamental would pull the frequency slightly, which the model does not follow. On the earlier design (M1 of 160 um at 1.19 mA) the phase moved the amplitude at tt by less than 0.01 % against Re(k) alone, since the surface is close to linear in Vd over the swing, and using |k| instead read 0.2 % lower. The bench prints the transistors' own ratio beside k, from the fundamentals of tank_d and tank_g over the transient's settled window.

The table gives the figures of the model bench at each corner, on osc_core extracted with wire resistance, with the transistors' amplitude from the bench's transient at the same bank and DAC codes.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - k of the network, magnitude and phase (drain_ratio, drain_phase_deg)
     - 1.063, -16.0 deg
     - 1.050, -15.5 deg
     - 1.055, -15.5 deg
     - 1.081, -17.1 deg
   * - k of the transistors (drain_ratio_tran, drain_phase_tran_deg)
     - 1.050, -15.4 deg
     - 1.054, -16.6 deg
     - 1.058, -16.0 deg
     - 1.074, -16.7 deg
   * - gds of M1 at the operating point (mS)
     - 1.13
     - 1.08
     - 0.90
     - 1.08
   * - Gmcrit of the network with gds (mS)
     - 10.89
     - 11.01
     - 10.89
     - 10.91
   * - Gmcrit' with gds taken out of G2 (mS)
     - 9.66
     - 9.85
     - 9.92
     - 9.71
   * - gate amplitude, Bessel ratio with n_eff (mV)
     - 135.4
     - 122.7
     - 139.9
     - 143.9
   * - gate amplitude, transfer curve with the drain held and gds in Gmcrit (mV)
     - 140.9
     - 129.5
     - 143.7
     - 148.1
   * - gate amplitude, surface with the drain swinging (mV)
     - 162.2
     - 148.1
     - 159.8
     - 169.1
   * - gate amplitude, transistors (mV)
     - 157.4
     - 141.2
     - 154.8
     - 165.7
   * - surface model against the transistors
     - +3.05 %
     - +4.93 %
     - +3.24 %
     - +2.05 %
   * - held drain against the transistors
     - -10.5 %
     - -8.3 %
     - -7.2 %
     - -10.6 %
   * - shift of the mean gate voltage, model and transistors (mV)
     - -59.0, -52.5
     - -48.7, -42.6
     - -65.2, -59.3
     - -67.4, -60.7

The held-drain figure is the earlier model, which the bench still prints as amp_held_drain_mv. It swept the gate alone with the drain at its DC point and kept gds in G2 as a fixed loss. For small signals the two descriptions agree, since the fundamental loses gds Re(k) V either way. At the amplitude they do not, because the bias current is fixed. When the drain swings down at the gate's peak it lowers the current where most of it flows, and the mean gate voltage settles higher to restore Ib (by 10 mV at tt on the earlier design), which wins most of the lost fundamental back. On the tt surface of the earlier design (M1 of 160 um) with the bias held at 1.188 mA, the swinging drain cost 0.011 mA of fundamental at 10 mV, 98 % of gds Re(k) V, but only 0.042 mA at 188 mV, a fifth of the 0.21 mA that the fixed loss took there (computed from the bench's surface table outside the bench). A linear loss in the network grows with the amplitude whatever the bias, so the held-drain model reads 7.2 to 10.6 % low at every corner. Letting the drain swing adds 10.4 to 13.5 % of the transistors' amplitude, and the curve's shape near moderate inversion the 2.6 to 4.8 % between the Bessel ratio with n_eff and the held-drain figure. The surface model now reads 2.0 to 4.9 % high. On the earlier design, with the DAC before its regulated cascode at 1.19 mA, it read within 1.4 % at every corner, and the cause of the new offset is not analysed.

The solution is insensitive to the table's steps. On the tt surface of the earlier design, taking every second gate or drain point moved the amplitude by less than 0.01 %.

Inversion level
---------------

M1 runs at an inversion coefficient of 0.85 at tt (core_op at tt, extracted: 1.02 mA in W/L = 1692 with the sEKV specific current of 708 nA per square), in moderate inversion, where the worked example assumes IC well below 0.1. The level sits there for three reasons.

* Device capacitance. At 1.02 mA, IC 0.1 would need a W/L near 14,400, 8.5 times M1's. M1's gate capacitance is about 240 fF (gm / (2 pi fT) with fT = 10.7 GHz and gm = 16.3 mS, core_op at tt). Scaled with the width, and allowing for the lower gate capacitance per um in weak inversion, the wider device would put 1.2 to 2.1 pF on the gate, of the order of C1 itself (2197 fF at tt, core_op), and a similar share of junction and overlap capacitance on the drain. The tank would then be made largely of device capacitance that moves with bias, supply and corner.
* fT. The same widening raises gm only by about n_eff / n0 while it multiplies the capacitance, so fT would fall to about 2 GHz by the same scaling, below f0, where the channel's non-quasi-static delay shifts the phase of gm. M1 keeps fT at 4.3 f0 at ss_hot, its lowest.
* gm margin at ss_hot. UT rises by 19 % and mobility falls at ss_hot, so gm at a fixed current falls. At IC 3 to 5 the margin gm / Gmcrit fell below the 1.35 target there. With M1 widened from 160 to 220 um for the lower current that 150 mV needs, core_op reads gm / Gmcrit = 1.39 at ss_hot (Re(Y21 - Y12) of 15.3 mS against a network Gmcrit of 11.0 mS), and 1.36 with the tank lines' resistance scaled by 1.32.

The cost is n_eff. Icrit = Gmcrit n_eff UT is 681 uA at tt, where n0 would give 389 uA, so the core needs about 1.7 times the weak-inversion current for the same amplitude.
