import numpy as np
import pytest

from countclock import MeasureError, crossings, duty_cycle, edge_count, frequency, swing
from countclock.measure import cycle_frequencies, cycle_swing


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


def test_cycle_swing_of_clean_clock():
    time, value = square(1e9, 0.5)
    assert cycle_swing(time, value, 1.2) == pytest.approx(100.0)
    assert cycle_swing(time, 0.1 + 0.9 * value, 1.2) == pytest.approx(100 * (1.18 - 0.1) / 1.2)


def test_cycle_swing_clips_overshoot():
    # ringing past both rails adds nothing, where the plain span reads 110 %
    time, value = square(1e9, 0.5)
    ringing = value + 0.06 * np.sin(2 * np.pi * 7e9 * time)
    low, high = swing(time, ringing)
    assert 100 * (high - low) / 1.2 > 105
    assert cycle_swing(time, ringing, 1.2) == pytest.approx(100.0)


def _shaped(*changes):
    """Clean 1 GHz clock with some cycles' high levels cut or low levels raised: (cycle, high, low)."""
    time, value = square(1e9, 0.5, cycles=20)
    for cycle, high_level, low_level in changes:
        inside = (time >= cycle * 1e-9) & (time < (cycle + 1) * 1e-9)
        if high_level is not None:
            value = np.where(inside & (value > 0.6), np.minimum(value, high_level), value)
        if low_level is not None:
            value = np.where(inside & (value < 0.6), np.maximum(value, low_level), value)
    return time, value


@pytest.mark.parametrize("cycle", [3, 16])
def test_runt_high_pulls_swing_down(cycle):
    time, value = _shaped((cycle, 0.9, None))
    assert cycle_swing(time, value, 1.2) == pytest.approx(75.0, abs=0.1)


@pytest.mark.parametrize("first, second", [((0.9, 0.1), (1.05, 0.2)), ((1.05, 0.2), (0.9, 0.1))])
def test_lowest_high_and_highest_low_in_either_order(first, second):
    # the weakest high (0.9 V) and the highest low (0.2 V) come from different cycles
    time, value = _shaped((4, first[0], first[1]), (12, second[0], second[1]))
    assert cycle_swing(time, value, 1.2) == pytest.approx(100 * 0.7 / 1.2, abs=0.1)


def test_cycle_swing_window_and_missing_input():
    time, value = _shaped((3, 0.9, None))
    assert cycle_swing(time, value, 1.2, start=5e-9) == pytest.approx(100.0)
    with pytest.raises(MeasureError):
        cycle_swing([], [], 1.2)
    with pytest.raises(MeasureError):
        cycle_swing(time, np.where(time > 5e-9, np.nan, value), 1.2)
    with pytest.raises(MeasureError, match="rising edges"):
        cycle_swing(time, np.full_like(time, 0.3), 1.2)
    with pytest.raises(MeasureError, match="vdd"):
        cycle_swing(time, value, float("nan"))
