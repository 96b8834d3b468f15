# Pierce oscillator equations

import math

import numpy as np
from scipy.interpolate import PchipInterpolator, RectBivariateSpline
from scipy.optimize import brentq
from scipy.special import i0e, i1e

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(kelvin):
    return BOLTZMANN * kelvin / CHARGE


def inductance(frequency, c1, c2, c3):
    """Coil that resonates with C3 and the series pair C1, C2."""
    return 1 / ((2 * math.pi * frequency) ** 2 * (c3 + c1 * c2 / (c1 + c2)))


def gmcrit(frequency, quality, c1, c2, c3):
    """Critical transconductance of the closed form, for a coil of the given Q."""
    series = c1 * c2 / (c1 + c2)
    return 2 * math.pi * frequency / quality * (c1 + c2) * (1 + c3 / series)


def icrit(gm_critical, slope, thermal):
    """Critical current of a transistor in weak inversion, Gmcrit n UT."""
    return gm_critical * slope * thermal


def chi(x):
    """Bessel ratio x I0(x) / (2 I1(x)), the bias current over the critical current at normalised amplitude x."""
    if x <= 0:
        raise ValueError(f"the normalised amplitude {x} is not positive")
    # The scaled Bessel functions keep the ratio finite at large x.
    return x * i0e(x) / (2 * i1e(x))


def bias_for_amplitude(amplitude, gm_critical, slope, thermal):
    """Bias current that holds the given peak gate amplitude."""
    return icrit(gm_critical, slope, thermal) * chi(amplitude / (slope * thermal))


def amplitude_for_bias(bias, gm_critical, slope, thermal):
    """Peak gate amplitude at the given bias current, the inverse of bias_for_amplitude."""
    ratio = bias / icrit(gm_critical, slope, thermal)
    if ratio <= 1:
        return 0.0
    x = brentq(lambda value: chi(value) - ratio, 1e-9, 4 * ratio + 10)
    return x * slope * thermal


def amplitude_for_phase_noise(phase_noise_dbc, offset, frequency, quality, c1, c2, c3, gamma, kelvin):
    """Peak output amplitude that gives the phase noise at the offset (weak inversion, tank and transistor noise)."""
    omega = 2 * math.pi * frequency
    noise = 10 ** (phase_noise_dbc / 10)
    total = c3 + c1 * c2 / (c1 + c2)
    return (math.sqrt(BOLTZMANN * kelvin * (1 + gamma) / (noise * quality * omega * total))
            * c1 / (c1 + c2) * omega / (2 * math.pi * offset))


def phase_noise(amplitude, offset, frequency, quality, c1, c2, c3, gamma, kelvin):
    """Phase noise in dBc/Hz at the offset for a peak gate amplitude, the inverse of amplitude_for_phase_noise."""
    if not amplitude > 0:
        raise ValueError(f"the amplitude {amplitude} is not positive")
    omega = 2 * math.pi * frequency
    total = c3 + c1 * c2 / (c1 + c2)
    carrier = amplitude * (c1 + c2) / c1 * 2 * math.pi * offset / omega
    return 10 * math.log10(BOLTZMANN * kelvin * (1 + gamma) / (quality * omega * total) / carrier ** 2)


def effective_quality(frequency, gm_critical, c1, c2, c3):
    """Coil Q at which the closed form gives the network's Gmcrit, so that every loss of the network counts once."""
    if not gm_critical > 0:
        raise ValueError(f"Gmcrit {gm_critical} is not positive")
    return gmcrit(frequency, 1.0, c1, c2, c3) / gm_critical


def figure_of_merit(phase_noise_dbc, frequency, offset, power):
    """Oscillator figure of merit in dBc/Hz: phase noise less 20 log10(f0 / offset), plus the power in dBm."""
    if not power > 0:
        raise ValueError(f"the power {power} is not positive")
    return phase_noise_dbc - 20 * math.log10(frequency / offset) + 10 * math.log10(power / 1e-3)


# small-signal network

def coil_admittance(frequency, inductance, resistance):
    return 1 / (resistance + 2j * math.pi * frequency * inductance)


def tank(c1, g1, c2, g2, c3, g3):
    """Passive two-port of shunt C1, G1 at the gate, C2, G2 at the drain and C3, G3 across, as Y(frequency)."""
    def admittance(frequency):
        omega = 2 * math.pi * frequency
        gate = g1 + 1j * omega * c1
        drain = g2 + 1j * omega * c2
        across = g3 + 1j * omega * c3
        return np.array([[gate + across, -across], [-across, drain + across]])
    return admittance


def needed_gm(passive, inductance, resistance, frequency):
    """The gm from gate to drain that makes det(Y) vanish at the frequency, complex in general."""
    y = np.asarray(passive(frequency), dtype=complex)
    if y.shape != (2, 2) or not np.all(np.isfinite(y)):
        raise ValueError(f"the passive two-port at {frequency:g} Hz is not a finite 2 x 2 matrix")
    coil = coil_admittance(frequency, inductance, resistance)
    y = y + coil * np.array([[1, -1], [-1, 1]])
    return (y[0, 0] * y[1, 1] - y[0, 1] * y[1, 0]) / y[0, 1]


def oscillation(passive, inductance, resistance, low, high, points=801):
    """(frequency, Gmcrit) of the Pierce network: the frequency in low to high at which det(Y + gm) = 0 holds
    with a real, positive gm from gate to drain, and that gm. Where several do, the least gm wins."""
    if not 0 < low < high:
        raise ValueError(f"the band {low:g} to {high:g} Hz is empty")
    grid = np.linspace(low, high, points)
    imaginary = np.array([needed_gm(passive, inductance, resistance, frequency).imag for frequency in grid])
    found = []
    for index in np.flatnonzero(np.sign(imaginary[:-1]) != np.sign(imaginary[1:])):
        frequency = brentq(lambda value: needed_gm(passive, inductance, resistance, value).imag,
                           grid[index], grid[index + 1], xtol=1e-3, rtol=1e-13)
        gm = needed_gm(passive, inductance, resistance, frequency).real
        if gm > 0:
            found.append((gm, frequency))
    if not found:
        raise ValueError(f"the network has no oscillation with a positive gm between {low:g} and {high:g} Hz")
    gm, frequency = min(found)
    return frequency, gm


def drain_ratio(passive, inductance, resistance, frequency):
    """k = -Vd / Vg that the network holds at the frequency, complex in general. The gate's row of Y carries no
    transistor current, so Y11 Vg + Y12 Vd = 0 fixes the ratio whatever the drain-side loss."""
    y = np.asarray(passive(frequency), dtype=complex)
    if y.shape != (2, 2) or not np.all(np.isfinite(y)):
        raise ValueError(f"the passive two-port at {frequency:g} Hz is not a finite 2 x 2 matrix")
    coil = coil_admittance(frequency, inductance, resistance)
    return complex((y[0, 0] + coil) / (y[0, 1] - coil))


# large-signal amplitude

THETA = 2 * math.pi * (np.arange(512) + 0.5) / 512
COSINE = np.cos(THETA)
SINE = np.sin(THETA)


def transfer_curve(voltage, current):
    """Monotone interpolant of a tabulated drain current against gate voltage, after checking the table."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.ndim != 1 or voltage.shape != current.shape or len(voltage) < 8:
        raise ValueError("the transfer curve needs two equal columns of at least 8 points")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise ValueError("the transfer curve holds a value that is not finite")
    if not np.all(np.diff(voltage) > 0):
        raise ValueError("the gate voltage of the transfer curve does not rise from row to row")
    if not np.all(np.diff(current) >= 0) or not current[-1] > current[0]:
        raise ValueError("the drain current of the transfer curve does not rise with the gate voltage")
    return PchipInterpolator(voltage, current, extrapolate=False)


def current_surface(gate, drain, current):
    """Bicubic interpolant of a drain current tabulated on a grid of gate rows by drain columns, after checking
    the table."""
    try:
        gate = np.asarray(gate, dtype=float)
        drain = np.asarray(drain, dtype=float)
        current = np.asarray(current, dtype=float)
    except ValueError:
        raise ValueError("the surface is not a table of numbers with rows of equal length") from None
    if gate.ndim != 1 or drain.ndim != 1 or current.shape != (len(gate), len(drain)):
        raise ValueError("the surface needs one row per gate voltage and one column per drain voltage")
    if len(gate) < 8 or len(drain) < 8:
        raise ValueError("the surface needs at least 8 gate and 8 drain voltages")
    if not (np.all(np.isfinite(gate)) and np.all(np.isfinite(drain)) and np.all(np.isfinite(current))):
        raise ValueError("the surface holds a value that is not finite")
    if not (np.all(np.diff(gate) > 0) and np.all(np.diff(drain) > 0)):
        raise ValueError("the gate or drain voltage of the surface does not rise from row to row")
    return RectBivariateSpline(gate, drain, current, kx=3, ky=3, s=0)


def fourier(current):
    """(mean, fundamental in phase with cos(theta)) of a current sampled at THETA."""
    return float(current.mean()), float(2 * np.mean(current * COSINE))


def balance_currents(swing, span, bias, gm_critical, gain):
    """(amplitude, centre) at which the drain current of swing(centre, amplitude) averages the bias current and
    its fundamental equals Gmcrit times the amplitude. span(amplitude) bounds the centre that the table holds, and
    gain(centre) is the small-signal fundamental per volt. The amplitude is 0 where that gain at the bias falls
    short of Gmcrit."""
    def centre(amplitude):
        low, high = span(amplitude)
        if not low < high:
            raise ValueError(f"a swing of {amplitude:g} V leaves the table")
        return brentq(lambda value: fourier(swing(value, amplitude))[0] - bias, low, high, xtol=1e-12, rtol=1e-13)

    # Take the small-signal gain at the bias point to see whether the circuit starts at all.
    low, high = span(0.0)
    if not fourier(swing(low, 0.0))[0] < bias < fourier(swing(high, 0.0))[0]:
        raise ValueError(f"the bias current {bias:g} A lies outside the table")
    rest = centre(0.0)
    if gain(rest) <= gm_critical:
        return 0.0, rest

    def balance(amplitude):
        return fourier(swing(centre(amplitude), amplitude))[1] - gm_critical * amplitude

    def feasible(amplitude):
        try:
            centre(amplitude)
        except ValueError:
            return False
        return True

    # Widen the search until the fundamental falls short, and stop at the widest swing the table holds.
    top = 1e-3
    while balance(top) > 0:
        wider = 1.25 * top
        if not feasible(wider):
            inside, outside = top, wider
            for _ in range(40):
                middle = (inside + outside) / 2
                inside, outside = (middle, outside) if feasible(middle) else (inside, middle)
            if balance(inside) > 0:
                raise ValueError("the amplitude runs off the table; sweep the gate and drain further")
            wider = inside
        top = wider
    amplitude = brentq(balance, 1e-9, top, xtol=1e-12, rtol=1e-12)
    return amplitude, centre(amplitude)


def large_signal(voltage, current, bias, gm_critical):
    """(amplitude, centre) on a transfer curve taken with the drain held still: the peak gate amplitude and the
    mean gate voltage for a gate voltage centre + amplitude cos(theta)."""
    curve = transfer_curve(voltage, current)
    low, high = float(voltage[0]), float(voltage[-1])
    if high - low < 4e-3:
        raise ValueError("the transfer curve spans less than 4 mV of gate voltage")

    def swing(centre, amplitude):
        found = curve(centre + amplitude * COSINE)
        if not np.all(np.isfinite(found)):
            raise ValueError(f"the swing {centre:g} +- {amplitude:g} V leaves the transfer curve")
        return found

    return balance_currents(swing, lambda amplitude: (low + amplitude, high - amplitude), bias, gm_critical,
                            curve.derivative())


def large_signal_surface(gate, drain, current, bias, gm_critical, ratio):
    """(amplitude, centre) on a surface Id(Vg, Vd): the gate swings as centre + amplitude cos(theta) and the drain
    as the real part of centre - ratio amplitude exp(j theta), so a complex ratio k = -Vd / Vg lets the drain lag
    or lead. The coil ties the mean drain voltage to the mean gate voltage. gm_critical is the network's Gmcrit
    with M1's output conductance taken out, since the surface holds it."""
    surface = current_surface(gate, drain, current)
    ratio = complex(ratio)
    reach = abs(ratio)
    gate_low, gate_high = float(gate[0]), float(gate[-1])
    drain_low, drain_high = float(drain[0]), float(drain[-1])
    if min(gate_high, drain_high) - max(gate_low, drain_low) < 4e-3:
        raise ValueError("the surface holds less than 4 mV of common gate and drain voltage")

    def swing(centre, amplitude):
        gate_volts = centre + amplitude * COSINE
        drain_volts = centre - amplitude * (ratio.real * COSINE - ratio.imag * SINE)
        if (gate_volts.min() < gate_low or gate_volts.max() > gate_high or drain_volts.min() < drain_low
                or drain_volts.max() > drain_high):
            raise ValueError(f"the swing {centre:g} +- {amplitude:g} V leaves the surface")
        return surface.ev(gate_volts, drain_volts)

    def span(amplitude):
        return (max(gate_low + amplitude, drain_low + reach * amplitude),
                min(gate_high - amplitude, drain_high - reach * amplitude))

    def gain(centre):
        return float(surface.ev(centre, centre, dx=1) - ratio.real * surface.ev(centre, centre, dy=1))

    return balance_currents(swing, span, bias, gm_critical, gain)
