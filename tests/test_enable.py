import numpy as np
import pytest

from countclock import MeasureError
from countclock.enable import early_edges, longest_period, ring_start, shortest_high

VDD = 1.2


def clock(edges, stop, points=40000):
    """Clock with 10 ps ramps between the given (time, level) steps."""
    time = np.linspace(0.0, stop, points + 1)
    value = np.zeros_like(time)
    for at, level in edges:
        value = np.where(time >= at, level, value)
    kernel = np.ones(9) / 9
    return time, np.convolve(value, kernel, mode="same")


def test_ring_start_skips_small_and_shorted_swing():
    time = np.linspace(0.0, 100e-9, 100001)
    top = np.where(time < 20e-9, 0.54, 0.94)
    bottom = np.where(time < 20e-9, 0.54, 0.14)
    # small wobble first, then full swing from 50 ns at 100 MHz
    amplitude = np.where(time < 50e-9, 0.1, 0.4)
    tap = 0.54 + amplitude * np.sin(2 * np.pi * 1e8 * time)
    found = ring_start(time, tap, top, bottom, 0.0)
    # the first midpoint crossing upwards after 50 ns comes at 60 ns, after the trough at 57.5 ns
    assert found == pytest.approx(60e-9, abs=0.05e-9)


def test_ring_start_without_full_swing_fails():
    time = np.linspace(0.0, 100e-9, 10001)
    tap = 0.54 + 0.1 * np.sin(2 * np.pi * 1e8 * time)
    with pytest.raises(MeasureError):
        ring_start(time, tap, np.full_like(time, 0.94), np.full_like(time, 0.14), 0.0)


def test_early_edges_counts_a_rise_before_the_ring():
    time, value = clock([(1.2e-9, VDD), (30e-9, 0.0), (40e-9, VDD), (41e-9, 0.0)], 50e-9)
    assert early_edges(time, value, VDD, 1e-9, 35e-9) == 1
    assert early_edges(time, value, VDD, 1e-9, 1.15e-9) == 0
    assert early_edges(time, value, VDD, 1e-9, 45e-9) == 2
    with pytest.raises(MeasureError):
        early_edges(time, value, VDD, 40e-9, 30e-9)


def test_shortest_high_finds_the_cut_pulse_in_either_order():
    whole = [(2e-9, VDD), (2.5e-9, 0.0)]
    cut = [(4e-9, VDD), (4.2e-9, 0.0)]
    for edges in (whole + cut, cut + [(6e-9, VDD), (6.5e-9, 0.0)]):
        time, value = clock(edges, 10e-9)
        assert shortest_high(time, value, VDD, 1e-9, 9e-9) == pytest.approx(0.2e-9, abs=5e-12)


def test_shortest_high_counts_a_runt_and_a_stuck_clock_as_zero():
    time, value = clock([(2e-9, VDD), (2.5e-9, 0.0), (4e-9, 0.5), (4.3e-9, 0.0)], 10e-9)
    assert shortest_high(time, value, VDD, 1e-9, 9e-9) == 0.0
    time, value = clock([(2e-9, VDD), (2.5e-9, 0.0), (4e-9, VDD)], 10e-9)
    assert shortest_high(time, value, VDD, 1e-9, 9e-9) == 0.0


def test_shortest_high_of_a_quiet_clock_fails():
    time = np.linspace(0.0, 10e-9, 1001)
    with pytest.raises(MeasureError):
        shortest_high(time, np.zeros_like(time), VDD, 1e-9, 9e-9)


def test_longest_period_sees_a_missing_cycle_and_a_stopped_clock():
    edges = []
    for start in np.arange(1e-9, 20e-9, 1e-9):
        if abs(start - 8e-9) > 1e-12:
            edges += [(start, VDD), (start + 0.5e-9, 0.0)]
    time, value = clock(edges, 20e-9)
    assert longest_period(time, value, VDD, 0.5e-9, 19.8e-9) == pytest.approx(2e-9, abs=5e-12)
    time, value = clock([(1e-9, VDD), (1.5e-9, 0.0)], 20e-9)
    assert longest_period(time, value, VDD, 0.5e-9, 19e-9) == pytest.approx(18e-9, abs=5e-12)
