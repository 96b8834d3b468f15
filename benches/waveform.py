# Waveform measurements

import numpy as np


class MeasureError(ValueError):
    pass


def window(time, value, start, stop):
    if not stop > start:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 4:
        raise MeasureError(f"window {start:g} to {stop:g} s holds fewer than 4 points")
    return time[inside], value[inside]


def mean(time, value, start, stop):
    time, value = window(time, value, start, stop)
    return float(np.trapezoid(value, time) / (time[-1] - time[0]))


def crossings(time, value, level, edge):
    """Times at which value passes level on a rising or a falling edge, by linear interpolation."""
    offset = np.asarray(value, float) - level
    if edge == "rise":
        index = np.flatnonzero((offset[:-1] < 0) & (offset[1:] >= 0))
    elif edge == "fall":
        index = np.flatnonzero((offset[:-1] > 0) & (offset[1:] <= 0))
    else:
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    share = -offset[index] / (offset[index + 1] - offset[index])
    return time[index] + share * (time[index + 1] - time[index])


def frequency(time, value, start, stop):
    """Mean frequency over whole periods between rising crossings of the window's mean."""
    level = mean(time, value, start, stop)
    time, value = window(time, value, start, stop)
    edges = crossings(time, value, level, "rise")
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} rising edges between {start:g} and {stop:g} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def cycles(time, value, start, stop, period):
    """(centre, peak-to-peak) of each whole period-long slice of the window."""
    count = int((stop - start) / period)
    if count < 1:
        raise MeasureError(f"window {start:g} to {stop:g} s is shorter than one period of {period:g} s")
    found = []
    for number in range(count):
        left = start + number * period
        _, piece = window(time, value, left, left + period)
        found.append((left + period / 2, float(piece.max() - piece.min())))
    return found


def amplitude(time, value, start, stop, period):
    """Peak amplitude: half the mean peak-to-peak of whole periods."""
    return float(np.mean([swing for _, swing in cycles(time, value, start, stop, period)]) / 2)


def least_swing(time, value, start, stop, period):
    """Peak-to-peak of the smallest whole period in the window."""
    return min(swing for _, swing in cycles(time, value, start, stop, period))


def time_to_fraction(time, value, start, stop, period, final, fraction=0.9):
    """First time the period-by-period amplitude reaches fraction of final, interpolated between periods."""
    if final <= 0:
        raise MeasureError(f"final amplitude {final:g} is not positive")
    goal = fraction * final
    previous = None
    for centre, swing in cycles(time, value, start, stop, period):
        height = swing / 2
        if height >= goal:
            if previous is None:
                return centre
            return previous[0] + (goal - previous[1]) / (height - previous[1]) * (centre - previous[0])
        previous = (centre, height)
    raise MeasureError(f"the amplitude never reaches {fraction:.0%} of {final:g} between {start:g} and {stop:g} s")


def nearest(frequencies, target):
    """(key, frequency) of the entry closest to target."""
    if not frequencies:
        raise MeasureError("no frequency to choose from")
    return min(frequencies.items(), key=lambda item: (abs(item[1] - target), item[0]))


def range_margins(frequencies, target):
    """(top, bottom) in % of target: how far the lowest code lies above target and the highest code below it."""
    if len(frequencies) < 2:
        raise MeasureError("a tuning range needs at least two codes")
    top = frequencies[min(frequencies)]
    bottom = frequencies[max(frequencies)]
    if not top > bottom:
        raise MeasureError(f"the lowest code runs at {top:g} Hz, not above the highest code's {bottom:g} Hz")
    return offset_pct(top, target), -offset_pct(bottom, target)


def offset_pct(value, target):
    return 100.0 * (value - target) / target


def error_pct(value, target):
    return abs(offset_pct(value, target))


def pushing(frequency_low, frequency_high, supply_low, supply_high):
    """Signed slope in Hz/V from the low to the high supply."""
    if not supply_high > supply_low:
        raise MeasureError(f"supply range {supply_low:g} to {supply_high:g} V is empty")
    return (frequency_high - frequency_low) / (supply_high - supply_low)


def settling_time(time, value, final, band, stop):
    """Time after which value stays within band of final until stop, interpolated at its last entry into the band."""
    if not band > 0:
        raise MeasureError(f"band {band:g} is not positive")
    time = np.asarray(time, float)
    error = np.abs(np.asarray(value, float) - final)
    if time[0] >= stop or time[-1] < stop:
        raise MeasureError(f"stop {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    inside = time <= stop
    time, error = time[inside], error[inside]
    if error[-1] > band:
        raise MeasureError(f"the value is {error[-1]:g} from its final {final:g} at {stop:g} s, outside {band:g}")
    outside = np.flatnonzero(error > band)
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    share = (error[last] - band) / (error[last] - error[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]))
