"""Frequency, duty cycle, swing and edge counts of sampled waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


def _window(time, value, start, stop):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise MeasureError("time and value must be 1-D arrays of one length")
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("time must hold at least two points and never decrease")
    if not np.all(np.isfinite(value)):
        raise MeasureError("value holds NaN or infinity")
    keep = np.ones(time.size, dtype=bool)
    if start is not None:
        keep &= time >= start
    if stop is not None:
        keep &= time <= stop
    if keep.sum() < 2:
        raise MeasureError("the window holds fewer than two points")
    return time[keep], value[keep]


def crossings(time, value, level, hysteresis=0.0, start=None, stop=None):
    """Return (rise_times, fall_times) where value crosses level.

    An edge counts only once the waveform has left the band level +/- hysteresis
    on the far side, so ringing near the level is not taken as extra edges. The
    time is interpolated linearly at the last crossing of level before that.
    """
    time, value = _window(time, value, start, stop)
    low, high = level - hysteresis, level + hysteresis
    rises, falls = [], []
    state = None
    last_cross = None
    for index in range(1, time.size):
        previous, present = value[index - 1], value[index]
        if (previous - level) * (present - level) < 0 or (present == level != previous):
            fraction = (level - previous) / (present - previous)
            last_cross = time[index - 1] + fraction * (time[index] - time[index - 1])
        if present > high and state != "high":
            if state == "low" and last_cross is not None:
                rises.append(last_cross)
            state = "high"
        elif present < low and state != "low":
            if state == "high" and last_cross is not None:
                falls.append(last_cross)
            state = "low"
    return np.array(rises), np.array(falls)


def edge_count(time, value, level, edge="rise", hysteresis=0.0, start=None, stop=None):
    rises, falls = crossings(time, value, level, hysteresis, start, stop)
    if edge == "rise":
        return len(rises)
    if edge == "fall":
        return len(falls)
    raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")


def frequency(time, value, level, hysteresis=0.0, start=None, stop=None, min_cycles=2):
    """Mean frequency over the whole cycles between the first and last rising edges."""
    rises, _ = crossings(time, value, level, hysteresis, start, stop)
    if len(rises) < min_cycles + 1:
        raise MeasureError(f"{len(rises)} rising edges, {min_cycles + 1} needed")
    return (len(rises) - 1) / (rises[-1] - rises[0])


def cycle_frequencies(time, value, level, hysteresis=0.0, start=None, stop=None):
    """Return (start_times, frequencies) of each whole cycle, rise to rise."""
    rises, _ = crossings(time, value, level, hysteresis, start, stop)
    if len(rises) < 2:
        raise MeasureError(f"{len(rises)} rising edges, 2 needed")
    return rises[:-1], 1.0 / np.diff(rises)


def duty_cycle(time, value, level, hysteresis=0.0, start=None, stop=None, min_cycles=2):
    """High time over period, in percent, over the whole cycles in the window."""
    rises, falls = crossings(time, value, level, hysteresis, start, stop)
    if len(rises) < min_cycles + 1:
        raise MeasureError(f"{len(rises)} rising edges, {min_cycles + 1} needed")
    first, last = rises[0], rises[-1]
    inside = falls[(falls > first) & (falls < last)]
    if len(inside) != len(rises) - 1:
        raise MeasureError("rising and falling edges do not alternate")
    high = np.sum(inside - rises[:-1])
    return 100.0 * high / (last - first)


def swing(time, value, start=None, stop=None):
    """Return (lowest, highest) value in the window."""
    time, value = _window(time, value, start, stop)
    return float(value.min()), float(value.max())


def cycle_swing(time, value, vdd, start=None, stop=None, hysteresis=None, min_cycles=2):
    """Swing of the weakest whole cycle in the window, in percent of vdd.

    Each cycle runs from a rising crossing of vdd / 2 to the next. Its high level
    is the highest sample between the rise and the fall, its low level the lowest
    sample between the fall and the next rise, each clipped to 0 and vdd, so
    overshoot past the rails adds nothing. The figure is the lowest high level
    minus the highest low level. The band vdd / 2 +/- hysteresis (10 % of vdd by
    default) decides what counts as an edge: a pulse that stays inside it is not
    a cycle.
    """
    vdd = float(vdd)
    if not np.isfinite(vdd) or vdd <= 0:
        raise MeasureError(f"vdd must be a positive number, not {vdd}")
    hysteresis = 0.1 * vdd if hysteresis is None else hysteresis
    rises, falls = crossings(time, value, vdd / 2, hysteresis, start, stop)
    if len(rises) < min_cycles + 1:
        raise MeasureError(f"{len(rises)} rising edges, {min_cycles + 1} needed")
    time, value = _window(time, value, start, stop)

    highs, lows = [], []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if len(inside) != 1:
            raise MeasureError("rising and falling edges do not alternate")
        high = value[(time >= begin) & (time <= inside[0])]
        low = value[(time >= inside[0]) & (time <= end)]
        if high.size == 0 or low.size == 0:
            raise MeasureError("a cycle holds no sample in its high or low phase")
        highs.append(min(high.max(), vdd))
        lows.append(max(low.min(), 0.0))
    return 100.0 * (min(highs) - max(lows)) / vdd
