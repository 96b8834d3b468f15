# Pierce oscillator equations

import math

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
