"""Clock edges around the enable: the ring's first cycle, early clock edges, cut pulses, long periods."""

import numpy as np

from countclock.measure import MeasureError, _window, crossings


def ring_start(time, tap, top, bottom, start, share=0.2, least=0.1):
    """Time of the ring's first full-swing cycle after start.

    A cycle is full swing when the tap comes from below bottom + share d, crosses the
    rails' midpoint and goes on above top - share d, with d = top - bottom at least
    least. Its time is that midpoint crossing.
    """
    time = np.asarray(time, dtype=float)
    tap, top, bottom = (np.asarray(wave, dtype=float) for wave in (tap, top, bottom))
    if not time.shape == tap.shape == top.shape == bottom.shape:
        raise MeasureError("time, tap and rails must be of one length")
    armed, crossed = False, None
    for index in range(1, time.size):
        if time[index] < start:
            continue
        difference = top[index] - bottom[index]
        middle = (top[index] + bottom[index]) / 2
        if difference < least:
            armed, crossed = False, None
            continue
        if tap[index] < bottom[index] + share * difference:
            armed, crossed = True, None
        elif armed and crossed is None and tap[index - 1] < middle <= tap[index]:
            fraction = (middle - tap[index - 1]) / (tap[index] - tap[index - 1])
            crossed = time[index - 1] + fraction * (time[index] - time[index - 1])
        if crossed is not None and tap[index] > top[index] - share * difference:
            return crossed
    raise MeasureError("the ring makes no full-swing cycle in the run")


def early_edges(time, clock, vdd, enable, ring):
    """Clock rising edges through half VDD between the enable and the ring's first cycle."""
    if ring <= enable:
        raise MeasureError("the ring's first cycle comes before the enable")
    rises, _ = crossings(time, clock, vdd / 2, 0.05 * vdd, enable, ring)
    return len(rises)


def shortest_high(time, clock, vdd, start, stop):
    """Shortest high phase of the clock in the window, in seconds.

    Every excursion above 10 % of VDD counts. One that does not reach 90 % of VDD, or
    is still high when the window ends, counts as zero. One already high when the
    window opens is left out, so open the window in a low phase.
    """
    time, clock = _window(time, clock, start, stop)
    above = clock > 0.1 * vdd
    if not np.any(above):
        raise MeasureError("the clock has no high phase in the window")
    starts = np.flatnonzero(above[1:] & ~above[:-1]) + 1
    ends = np.flatnonzero(~above[1:] & above[:-1]) + 1
    widths = []
    for first in starts:
        after = ends[ends > first]
        if not len(after):
            widths.append(0.0)
            continue
        last = after[0]
        segment_time, segment = time[first - 1:last + 1], clock[first - 1:last + 1]
        if segment.max() < 0.9 * vdd:
            widths.append(0.0)
            continue
        high = np.flatnonzero(segment >= vdd / 2)
        widths.append(_cross(segment_time, segment, high[-1], vdd / 2) - _cross(segment_time, segment, high[0] - 1, vdd / 2))
    if not widths:
        raise MeasureError("no high phase starts inside the window")
    return min(widths)


def _cross(time, value, index, level):
    """Time at which value crosses level between samples index and index + 1."""
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def longest_period(time, clock, vdd, start, stop):
    """Longest time between clock rising edges in the window, the window's ends included."""
    if stop <= start:
        raise MeasureError("the window is empty")
    rises, _ = crossings(time, clock, vdd / 2, 0.4 * vdd, start, stop)
    edges = np.concatenate(([start], rises, [stop]))
    return float(np.max(np.diff(edges)))
