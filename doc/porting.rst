Porting the weak-inversion Pierce to sg13_lv
============================================

pavpierce takes its bias from the Bessel ratio Ib = Icrit x I0(x) / (2 I1(x)), with Icrit = Gmcrit n UT and x = V / (n UT), as in "Low-power radio design for the IoT", Exercise 10, Problem 1. The worked example assumes a device in weak inversion with a slope factor n = 1.3, a noise factor gamma = 1.2 and UT = 25.87 mV. In sg13_lv at 2.4 GHz the weak-inversion slope factor n0 is close to the example's (1.25 to 1.49), but M1 is biased at an inversion coefficient of 1.36, where n_eff = Ib / (gm UT) is 2.4 to 3.3 and replaces n. M1 alone has a gamma near 0.8, while the drain noise with the DAC and buffer attached gives a gamma_eq near 1.5. UT holds at 27 C only, and the tank's effective Q is 8.3 to 8.6 against the coil's 10. The sections below give each figure per corner, and why M1 does not sit in weak inversion.

Every figure below comes from the model bench (``signoff sim signoff/pavpierce.toml model --corner CORNER``) on osc_core extracted with wire resistance, beside the drawn pierce_core, cap_bank and bias_dac and the lo_buffer schematic, unless the text names another bench. The figures that do not depend on the amplitude solution (network, operating point and noise) match the model bench of the CI run (`signoff run`) to the digits shown. These are model figures, except the transistors' amplitude, which is extracted. The slope factor n0 is read from the bench's .dc sweep of the drawn pierce_core at the operating drain voltage, as the least value of 1 / (UT dln(Id)/dVg) where the drain current lies between 1e-5 and 1e-3 of the bias current (IC of about 1e-5 to 1e-3).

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

**Slope factor.** In weak inversion sg13_lv stays near the example's slope factor (1.25 at ss_hot to 1.49 at ff_cold), so n = 1.3 is a fair figure for a device biased there. M1 is not, and its operating point gives n_eff = Ib / (gm UT) between 2.41 and 3.34, about twice n0. n_eff replaces n in Icrit and in x for the nominal DAC code. Even with n_eff the Bessel ratio stays 12 to 16 % below the transistors (amp_bessel_mv against amp_tran_mv). Only 2 to 5 % of the transistors' amplitude comes from the shape of M1's transfer curve near moderate inversion, which rises more gently than an exponential above the bias. The rest came from holding M1's drain still, as the Bessel ratio does, and is explained under Large-signal amplitude below. The model therefore balances the currents on M1's own Id(Vg, Vd) surface from the drawn leaf (amp_model_mv), with the drain swinging, which comes within 1.4 % of the transistors. The Bessel ratio with n0 lands 3 to 9 % above them, which is a coincidence of two errors rather than a model.

**Noise factor.** M1 alone gives gamma near 0.8 at 2.4 GHz in moderate inversion (the drawn pierce_core fed by a noiseless current), below the example's 1.2. With the DAC steered into the core and the buffer attached, the drain sees about 1.5 times 4kT gm, since the DAC's PMOS output adds its own channel noise at 2.4 GHz (dac_noise_db of 1.39 to 1.50 dB). The phase-noise estimate uses gamma_eq.

**Thermal voltage.** UT = 25.87 mV holds at room temperature only. The model takes UT from the die temperature of each corner, 30.9 mV at 85 C and 20.1 mV at -40 C.

**Tank loss.** The example's tank has the coil's Q of 10 alone. The network at the ports also holds the bank's switches, M1's own output conductance (about 1.1 mS at tt), the DAC's output and the buffer's input. The model takes an effective Q from its network solution, the Q at which the closed form gives the network's Gmcrit, which is 8.3 to 8.6. The phase-noise estimate uses this Q with every loss in it, while the amplitude solution takes M1's output conductance back out of the network, since M1's surface holds it.

Large-signal amplitude
----------------------

The model finds the gate amplitude on M1's own drain current Id(Vg, Vd), which the model bench sweeps on the drawn pierce_core in one .dc over the gate (0.6 V either side of the operating point, 5 mV steps) and the drain (at least |k| times that, 10 mV steps). The gate swings as Vg0' + V cos(theta) about a mean gate voltage Vg0' that the solution finds. The drain swings in antiphase as the real part of Vg0' - k V exp(j theta), where k is the ratio of drain to gate amplitude that the network sets at the oscillation. The coil carries no DC current, so the mean drain voltage equals the mean gate voltage, and the solution moves both. The amplitude is found where the mean drain current equals Ib and the fundamental in phase with the gate equals Gmcrit' V. Gmcrit' is the network's Gmcrit with M1's output conductance gds taken out of the drain-side loss G2, because the surface already holds gds, so it counts once.

k follows from the gate's row of the network with the coil, k = Y11 / Y12, since no transistor current enters the gate. Its magnitude is near C1 / C2 = 1 (1.04 to 1.07), and the drain lags the exact antiphase by 14.6 to 16.6 deg because of the losses at the gate and in the coil (G1 is 2.0 mS at tt). The model keeps the phase, so the drain's quadrature part moves along the trajectory, and only the fundamental in phase with the gate is balanced. The quadrature fundamental would pull the frequency slightly, which the model does not follow. At tt the phase moves the amplitude by less than 0.01 % against Re(k) alone, since the surface is close to linear in Vd over the swing, and using |k| instead would read 0.2 % lower. The bench prints the transistors' own ratio beside k, from the fundamentals of tank_d and tank_g over the transient's settled window.

The table gives the figures of the model bench at each corner, on osc_core extracted with wire resistance, with the transistors' amplitude from the bench's transient at the same bank and DAC codes.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - k of the network, magnitude and phase (drain_ratio, drain_phase_deg)
     - 1.055, -15.6 deg
     - 1.039, -14.6 deg
     - 1.043, -14.6 deg
     - 1.068, -16.6 deg
   * - k of the transistors (drain_ratio_tran, drain_phase_tran_deg)
     - 1.041, -15.5 deg
     - 1.044, -14.4 deg
     - 1.044, -14.0 deg
     - 1.072, -16.3 deg
   * - gds of M1 at the operating point (mS)
     - 1.09
     - 1.04
     - 0.84
     - 1.03
   * - Gmcrit of the network with gds (mS)
     - 10.97
     - 10.76
     - 10.57
     - 10.95
   * - Gmcrit' with gds taken out of G2 (mS)
     - 9.79
     - 9.66
     - 9.68
     - 9.82
   * - gate amplitude, Bessel ratio with n_eff (mV)
     - 157.6
     - 148.4
     - 160.9
     - 168.1
   * - gate amplitude, transfer curve with the drain held and gds in Gmcrit (mV)
     - 164.8
     - 156.7
     - 165.4
     - 173.3
   * - gate amplitude, surface with the drain swinging (mV)
     - 187.6
     - 177.7
     - 182.7
     - 195.4
   * - gate amplitude, transistors (mV)
     - 186.8
     - 175.3
     - 182.5
     - 196.2
   * - surface model against the transistors
     - +0.39 %
     - +1.40 %
     - +0.11 %
     - -0.42 %
   * - held drain against the transistors
     - -11.8 %
     - -10.6 %
     - -9.4 %
     - -11.7 %
   * - shift of the mean gate voltage, model and transistors (mV)
     - -68.6, -61.7
     - -60.2, -54.4
     - -74.6, -69.5
     - -77.7, -70.8

The held-drain figure is the earlier model, which the bench still prints as amp_held_drain_mv. It swept the gate alone with the drain at its DC point and kept gds in G2 as a fixed loss. For small signals the two descriptions agree, since the fundamental loses gds Re(k) V either way. At the amplitude they do not, because the bias current is fixed. When the drain swings down at the gate's peak it lowers the current where most of it flows, and the mean gate voltage settles higher to restore Ib (by 10 mV at tt), which wins most of the lost fundamental back. On the tt surface with the bias held at 1.188 mA, the swinging drain costs 0.011 mA of fundamental at 10 mV, 98 % of gds Re(k) V, but only 0.042 mA at 188 mV, a fifth of the 0.21 mA that the fixed loss takes there (computed from the bench's surface table outside the bench). A linear loss in the network grows with the amplitude whatever the bias, so the held-drain model read 9.4 to 11.8 % low at every corner. Letting the drain swing closes 9.5 to 12.2 % of the transistors' amplitude, and the curve's shape near moderate inversion the remaining 2.4 to 4.7 % between the Bessel ratio with n_eff and the held-drain figure.

The solution is insensitive to the table's steps. On the tt surface, taking every second gate or drain point moves the amplitude by less than 0.01 %.

Inversion level
---------------

M1 runs at an inversion coefficient of about 1.36 at tt (core_op at tt, extracted: 1.19 mA in W/L = 1230 with the sEKV specific current of 708 nA per square), the edge of moderate inversion, where the worked example assumes IC well below 0.1. The level was moved up for three reasons.

* Device capacitance. At 1.19 mA, IC 0.1 would need a W/L near 17,000, fourteen times M1's. M1's gate capacitance is about 190 fF (gm / (2 pi fT) with fT = 14.7 GHz and gm = 17.2 mS, core_op at tt). Scaled with the width, and allowing for the lower gate capacitance per um in weak inversion, the wider device would put 1.3 to 2.6 pF on the gate, of the order of C1 itself (2268 fF at tt, model bench), and a similar share of junction and overlap capacitance on the drain. The tank would then be made largely of device capacitance that moves with bias, supply and corner.
* fT. The same widening raises gm only by about n_eff / n0 while it multiplies the capacitance, so fT would fall to the order of f0 (about 3.5 GHz by the same scaling), where the channel's non-quasi-static delay shifts the phase of gm. M1 keeps fT at 6 f0 at tt.
* gm margin at ss_hot. UT rises by 19 % and mobility falls at ss_hot, so gm at a fixed current falls. At IC 3 to 5 the margin gm / Gmcrit fell below the 1.35 target there. At IC 1.36 the model bench reads gm / Gmcrit = 1.43 at ss_hot (Re(Y21 - Y12) of 15.4 mS against a network Gmcrit of 10.75 mS).

The cost is n_eff. Icrit = Gmcrit n_eff UT is 786 uA at tt, where n0 would give 391 uA, so the core needs about twice the weak-inversion current for the same amplitude.
