import numpy as np
import pytest

from countclock import MeasureError, crossings, duty_cycle, edge_count, frequency, swing
from countclock.measure import cycle_frequencies


def square(frequency_hz, duty, cycles=20, start_high=False, points=200):
    """Ideal clock with linear 10 ps edges, sampled finely."""
    period = 1.0 / frequency_hz
    time = np.linspace(0.0, cycles * period, cycles * points + 1)
    phase = (time / period + (1.0 - duty if start_high else 0.0)) % 1.0
    value = np.where(phase >= 1.0 - duty, 1.2, 0.0)
    kernel = np.ones(5) / 5
    return time, np.convolve(value, kernel, mode="same")


def test_pulse_deck_duty_and_edges(run_deck):
    from countclock import read_raw

    waves = read_raw(run_deck("pulse.sp") / "pulse.raw")
    time, value = waves["time"], waves["v(a)"]
    assert frequency(time, value, 0.6) == pytest.approx(0.8e9, rel=1e-3)
    # mid-level crossings sit half way up each edge: 10 ps into the rise, 40 ps into the fall
    expected = 100 * (10e-12 + 0.325e-9 + 40e-12) / 1.25e-9
    assert duty_cycle(time, value, 0.6) == pytest.approx(expected, abs=0.2)
    rises, falls = crossings(time, value, 0.6)
    assert rises[0] == pytest.approx(0.1e-9 + 10e-12, abs=1e-12)
    assert falls[0] > rises[0]


@pytest.mark.parametrize("duty", [0.3, 0.45, 0.55, 0.7])
@pytest.mark.parametrize("start_high", [False, True])
def test_duty_in_both_orders(duty, start_high):
    time, value = square(1e9, duty, start_high=start_high)
    assert duty_cycle(time, value, 0.6) == pytest.approx(100 * duty, abs=0.3)


def test_swapped_edges_give_complement():
    time, value = square(1e9, 0.3)
    assert duty_cycle(time, 1.2 - value, 0.6) == pytest.approx(70.0, abs=0.3)
    rises, falls = crossings(time, value, 0.6)
    inverted_rises, inverted_falls = crossings(time, 1.2 - value, 0.6)
    assert np.allclose(rises, inverted_falls[: len(rises)], atol=1e-13) or np.allclose(
        rises[1:], inverted_falls[: len(rises) - 1], atol=1e-13
    )


def test_frequency_catches_factor_of_two():
    time, value = square(0.75e9, 0.5, cycles=30)
    assert frequency(time, value, 0.6) == pytest.approx(0.75e9, rel=1e-3)
    starts, each = cycle_frequencies(time, value, 0.6)
    assert len(starts) == len(each) == 29
    assert np.allclose(each, 0.75e9, rtol=1e-3)


def test_hysteresis_ignores_ringing():
    time, value = square(1e9, 0.5)
    ringing = value + 0.05 * np.sin(2 * np.pi * 40e9 * time)
    assert edge_count(time, ringing, 0.6, hysteresis=0.2) == edge_count(time, value, 0.6)


def test_swing_and_window():
    time, value = square(1e9, 0.5)
    low, high = swing(time, value, start=2e-9)
    assert low == pytest.approx(0.0) and high == pytest.approx(1.2)
    with pytest.raises(MeasureError):
        swing(time, value, start=1.0)


def test_flat_signal_fails():
    time = np.linspace(0, 1e-8, 1000)
    with pytest.raises(MeasureError, match="rising edges"):
        frequency(time, np.full_like(time, 0.3), 0.6)
    with pytest.raises(MeasureError):
        duty_cycle(time, np.full_like(time, 0.9), 0.6)


def test_bad_inputs_fail():
    with pytest.raises(MeasureError):
        frequency([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(MeasureError):
        frequency([1.0, 0.0, 2.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(MeasureError):
        frequency([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], 0.5)
    with pytest.raises(MeasureError):
        edge_count([0.0, 1.0], [0.0, 1.0], 0.5, edge="both")
