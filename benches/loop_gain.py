# Loop gain and phase margin

import numpy as np


class LoopError(ValueError):
    pass


def return_ratio(z11, z12, z21, z22):
    """Loop gain of a loop closed through a reciprocal element between port 1 and port 2, from Z of the whole
    circuit at the two ports. The non-reciprocal part y21 - y12 is taken as the loop's forward path from port 1
    to port 2, and its return ratio against the reciprocal rest is positive at DC for negative feedback."""
    z11, z12, z21, z22 = (np.asarray(value, complex) for value in (z11, z12, z21, z22))
    if not z11.shape == z12.shape == z21.shape == z22.shape:
        raise LoopError("the four Z parameters differ in length")
    determinant = z11 * z22 - z12 * z21
    if np.any(determinant == 0):
        raise LoopError("the two-port's Z matrix is singular")
    y11, y12, y21, y22 = z22 / determinant, -z12 / determinant, -z21 / determinant, z11 / determinant
    forward = y21 - y12
    return -forward * y12 / (y11 * y22 - y12 * y12)


def phase_margin(frequency, loop):
    """(unity-gain frequency in Hz, phase margin in degrees) where the loop gain's magnitude first falls through 1."""
    frequency = np.asarray(frequency, float)
    loop = np.asarray(loop, complex)
    if frequency.shape != loop.shape or frequency.size < 3:
        raise LoopError("frequency and loop gain must be equal in length, with three points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise LoopError("the loop gain holds a value that is not finite")
    if not np.all(np.diff(frequency) > 0):
        raise LoopError("the frequency does not rise from point to point")
    if not loop[0].real > 1:
        raise LoopError(f"the loop gain at {frequency[0]:g} Hz is {loop[0]:.3g}, not a negative feedback above 1")

    # Step through the falls of the magnitude, interpolating on a log frequency scale.
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    falls = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if falls.size == 0:
        raise LoopError("the loop gain never falls through 1 within the sweep")
    index = falls[0]
    share = np.log(magnitude[index]) / (np.log(magnitude[index]) - np.log(magnitude[index + 1]))
    crossing = np.exp(np.log(frequency[index]) + share * (np.log(frequency[index + 1]) - np.log(frequency[index])))
    phase_at_crossing = phase[index] + share * (phase[index + 1] - phase[index])
    return float(crossing), float(180.0 + phase_at_crossing)
