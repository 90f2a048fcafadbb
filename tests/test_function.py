import numpy as np
import pytest

from conftest import write_raw
from countclock.post import FUNCTION_HIGH_SUPPLY, PostError, function

VDD = 1.2
STEP = 10e-12


def clock(stop, frequency, vdd, overshoot=0.0, runt_at=None, runt_level=None):
    """Clock with 40 ps edges and ringing of the given size on every edge; one high level cut at runt_at."""
    time = np.arange(0.0, stop, STEP)
    cycle = (time * frequency) % 1.0
    inside = np.where(cycle < 0.75, np.minimum(cycle, 0.5 - cycle), cycle - 1.0)
    value = vdd * np.clip(0.5 + inside / (40e-12 * frequency), 0.0, 1.0)
    value = value + overshoot * vdd * np.sin(2 * np.pi * 9e9 * time) * np.exp(-np.minimum(cycle, np.abs(cycle - 0.5)) * 5)
    if runt_at is not None:
        hit = (time >= runt_at) & (time < runt_at + 1 / frequency) & (value > vdd / 2)
        value = np.where(hit, np.minimum(value, runt_level), value)
    return time, value


def _runs(folder, overshoot=0.0, runt_level=None):
    time, clk = clock(80e-9, 1e9, VDD, overshoot)
    tout = np.where(np.floor((time - 0.3e-9) * 1e9 / 4) % 2 == 1, VDD, 0.0)
    write_raw(folder / "function_test.raw", {"time": time, "v(clk)": clk, "v(tout)": tout})
    write_raw(folder / "function_quiet.raw", {"time": time, "v(clk)": clk, "v(tout)": np.zeros_like(time)})
    hold = np.arange(0.0, 5e-9, STEP)
    write_raw(folder / "function_hold.raw", {"time": hold, "v(clk)": np.full_like(hold, 1e-6)})
    runt = {"runt_at": 60e-9, "runt_level": runt_level} if runt_level else {}
    time, clk = clock(80e-9, 0.45e9, FUNCTION_HIGH_SUPPLY, overshoot, **runt)
    write_raw(folder / "function_high_supply.raw", {"time": time, "v(clk)": clk})


def test_clean_clock_swings_full(tmp_path):
    _runs(tmp_path)
    figures = function(tmp_path, VDD)
    assert figures["divide_ratio"] == 8
    assert figures["clk_swing_pct"] == pytest.approx(100.0)
    assert figures["clk_swing_high_supply_pct"] == pytest.approx(100.0)


def test_overshoot_reads_100_not_more(tmp_path):
    _runs(tmp_path, overshoot=0.05)
    # the highest minus the lowest sample would read over 104 %
    time, clk = clock(80e-9, 1e9, VDD, 0.05)
    assert 100 * np.ptp(clk[time > 40e-9]) / VDD > 104
    figures = function(tmp_path, VDD)
    assert figures["clk_swing_pct"] == pytest.approx(100.0)
    assert figures["clk_swing_high_supply_pct"] == pytest.approx(100.0)


def test_runt_cycle_at_high_supply_pulls_swing_down(tmp_path):
    _runs(tmp_path, runt_level=1.0)
    figures = function(tmp_path, VDD)
    assert figures["clk_swing_high_supply_pct"] == pytest.approx(100 * 1.0 / FUNCTION_HIGH_SUPPLY, abs=0.1)
    assert figures["clk_swing_pct"] == pytest.approx(100.0)


def test_missing_run_fails(tmp_path):
    _runs(tmp_path)
    (tmp_path / "function_high_supply.raw").unlink()
    with pytest.raises(Exception, match="No such file"):
        function(tmp_path, VDD)
    time = np.arange(0.0, 80e-9, STEP)
    write_raw(tmp_path / "function_high_supply.raw", {"time": time, "v(tout)": time})
    with pytest.raises(PostError, match="v\\(clk\\)"):
        function(tmp_path, VDD)
