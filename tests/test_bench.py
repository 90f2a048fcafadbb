import math

import numpy as np
import pytest

from countclock.bench import SEARCH_TOLERANCE, Loads, find_control, period_average
from countclock.post import PostError


def _evaluate(expression, d):
    return eval(expression.replace("v(rtop) - v(rbot)", repr(d)), {"exp": math.exp, "min": min, "max": max})


@pytest.mark.parametrize("points", [((0.74, 1.3e-4), (0.724, 1.1e-4)), ((0.724, 1.1e-4), (0.74, 1.3e-4))])
def test_load_law_through_both_points_in_either_order(points):
    loads = Loads(d=(points[0][0], points[1][0]), ring=(points[0][1], points[1][1]), supply=(2.3e-4, 2.2e-4))
    law = loads.expression("ring")
    assert _evaluate(law, 0.74) == pytest.approx(1.3e-4, rel=1e-5)
    assert _evaluate(law, 0.724) == pytest.approx(1.1e-4, rel=1e-5)
    # geometric mean half way, as an exponential gives
    assert _evaluate(law, 0.732) == pytest.approx(math.sqrt(1.3e-4 * 1.1e-4), rel=1e-5)
    # held 0.1 V past the points, so a wild Newton step draws no ampere
    assert _evaluate(law, 2.0) == pytest.approx(_evaluate(law, 0.84), rel=1e-9)


def test_flat_load_is_a_constant():
    loads = Loads(d=(0.74, 0.724), ring=(1.2e-4, 1.2e-4), supply=(2.3e-4, 2.2e-4))
    assert _evaluate(loads.expression("ring"), 0.5) == pytest.approx(1.2e-4)


@pytest.mark.parametrize(
    "d, ring",
    [
        ((0.74, 0.74), (1.3e-4, 1.1e-4)),
        ((0.74, 0.724), (0.0, 1.1e-4)),
        ((0.74, 0.724), (1.3e-4, float("nan"))),
        ((0.74, 0.724), (1.1e-4, 1.3e-4)),
    ],
)
def test_unusable_block_points_fail(d, ring):
    loads = Loads(d=d, ring=ring, supply=(2.3e-4, 2.2e-4))
    with pytest.raises(PostError):
        loads.expression("ring")


def test_period_average_over_whole_periods():
    # a sine over exactly two periods averages to its offset, whatever the sampling
    time = np.arange(0.0, 10e-9, 23e-12)
    value = 0.5 + 0.2 * np.sin(2 * np.pi * 1e9 * time + 0.3)
    begin = 1.234e-9
    assert period_average(time, value, begin, begin + 2e-9) == pytest.approx(0.5, abs=1e-4)
    assert period_average(time, np.full_like(time, 0.7), 1.0e-9, 1.01e-9) == pytest.approx(0.7)
    with pytest.raises(PostError):
        period_average(time, value, 9.9e-9, 11e-9)


class FakeMacro:
    """Settled frequency f0 exp((d - 0.7) / slope), with a steeper slope under 0.7 V, stopped under d_stop."""

    def __init__(self, f0=0.6e9, slope=0.06, low_slope=None, d_stop=0.0):
        self.f0, self.slope, self.d_stop = f0, slope, d_stop
        self.low_slope = low_slope or slope
        self.controls = []

    def settled(self, control, vdd, period, guard="frequency"):
        self.controls.append(control)
        if control < self.d_stop:
            return None
        slope = self.slope if control >= 0.7 else self.low_slope
        frequency = self.f0 * math.exp((control - 0.7) / slope)
        return {"frequency": frequency, "duty": 50.0, "drift_pct": 0.0, "duty_drift": 0.0}


@pytest.mark.parametrize("target", [0.75e9, 0.5e9])
def test_search_finds_the_control(target):
    macro = FakeMacro()
    d, reading = find_control(macro, target, 1.08)
    assert d == pytest.approx(0.7 + 0.06 * math.log(target / 0.6e9), abs=1e-3)
    assert reading["frequency"] == pytest.approx(target, rel=SEARCH_TOLERANCE)
    assert len(macro.controls) <= 5


def test_search_steps_back_from_a_stopped_clock():
    # the secant through 0.8 and 0.7 V lands at 0.627 V, under the stop at 0.66 V
    macro = FakeMacro(f0=1e9, slope=0.091, low_slope=0.03, d_stop=0.66)
    d, reading = find_control(macro, 0.45e9, 1.08)
    assert min(macro.controls) < 0.66
    assert d == pytest.approx(0.7 + 0.03 * math.log(0.45), abs=1e-3)
    assert reading["frequency"] == pytest.approx(0.45e9, rel=SEARCH_TOLERANCE)
    with pytest.raises(PostError, match="does not run"):
        find_control(FakeMacro(d_stop=0.9), 0.75e9, 1.08)


def test_search_from_a_stopped_second_point():
    # 0.7 V is under the stop, so the search halves its way back up from there
    macro = FakeMacro(f0=1e9, slope=0.05, d_stop=0.72)
    d, reading = find_control(macro, 1.8e9, 1.08)
    assert macro.controls[:3] == [0.8, 0.7, pytest.approx(0.75)]
    assert reading["frequency"] == pytest.approx(1.8e9, rel=SEARCH_TOLERANCE)


def test_search_from_one_start_along_a_slope():
    # ln f rises 1/0.06 per volt; a slope of 10 per volt overshoots a little, and the secant ends it
    macro = FakeMacro()
    target = 0.5e9
    d, reading = find_control(macro, target, 1.08, starts=(0.69,), slope=10.0, tolerance=0.01)
    assert macro.controls[0] == 0.69
    assert reading["frequency"] == pytest.approx(target, rel=0.01)
    assert len(macro.controls) <= 4
    with pytest.raises(PostError, match="does not run at d = 0.6 V"):
        find_control(FakeMacro(d_stop=0.9), target, 1.08, starts=(0.6,), slope=10.0)
