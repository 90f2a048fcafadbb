import numpy as np
import pytest

from conftest import write_raw
from countclock.post import ENABLE_OFF, ENABLE_ON, FUNCTION_HIGH_SUPPLY, PostError, clock_rises_between, enable_edges, function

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
    _enable_run(folder)


def _enable_run(folder, early_rise=False, cut_at=None, standby=2e-6):
    """0.5 GHz clock that stops whole 10 ns after EN falls and restarts with the ring 30 ns after EN rises."""
    time = np.arange(0.0, 510e-9, STEP)
    stop, restart = ENABLE_OFF + 10e-9, ENABLE_ON + 30e-9
    # CLK follows the ring's tap 0.1 ns late; the ring starts each stretch from its trough
    clk = np.where(-np.cos(2 * np.pi * 0.5e9 * (time - 0.1e-9)) > 0, VDD, 0.0)
    clk = np.where((time >= stop) & (time < restart + 0.1e-9), 0.0, clk)
    if early_rise:
        clk = np.where((time >= ENABLE_ON + 1e-9) & (time < ENABLE_ON + 2e-9), VDD, clk)
    if cut_at is not None:
        clk = np.where((time >= cut_at + 0.3e-9) & (time < cut_at + 1e-9), 0.0, clk)
    running = (time < ENABLE_OFF + 15e-9) | (time >= ENABLE_ON)
    top = np.where(running, 0.94, 0.54)
    bottom = np.where(running, 0.14, 0.54)
    ring = np.where((time < stop) | (time >= restart), -np.cos(2 * np.pi * 0.5e9 * time), -1.0)
    tap = 0.54 + 0.4 * ring * (top - bottom) / 0.8
    current = np.where(running, -300e-6, -standby)
    write_raw(folder / "function_enable.raw", {"time": time, "v(clk)": np.convolve(clk, np.ones(4) / 4, mode="same"),
                                               "i(vsupply)": current, "v(xdut.p1)": tap, "v(xdut.rtop)": top,
                                               "v(xdut.rbot)": bottom})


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


def test_enable_run_of_a_clean_clock(tmp_path):
    _enable_run(tmp_path)
    figures = enable_edges(tmp_path, VDD)
    assert figures["first_edges"] == 0
    assert figures["last_pulse_pct"] == pytest.approx(100.0, abs=1.0)
    assert figures["glitch_period_ratio"] == pytest.approx(1.0, abs=0.01)
    assert figures["standby_ua"] == pytest.approx(2.0, rel=1e-3)
    assert figures["ring_start_ns"] == pytest.approx(30.5, abs=0.05)


def test_enable_run_sees_an_early_edge_and_a_cut_pulse(tmp_path):
    _enable_run(tmp_path, early_rise=True, cut_at=ENABLE_OFF + 6e-9, standby=12e-6)
    figures = enable_edges(tmp_path, VDD)
    assert figures["first_edges"] == 1
    assert figures["last_pulse_pct"] == pytest.approx(60.0, abs=2.0)
    assert figures["standby_ua"] == pytest.approx(12.0, rel=1e-3)


def test_enable_run_missing_fails(tmp_path):
    with pytest.raises(Exception):
        enable_edges(tmp_path, VDD)


def test_core_divider_swing_per_cycle(tmp_path):
    from countclock.post import core_divider

    time, q = clock(12e-9, 1.6e9, VDD, overshoot=0.04)
    write_raw(tmp_path / "core_divider.raw", {"time": time, "v(q)": q, "v(vdd)": np.full_like(time, VDD)})
    assert core_divider(tmp_path, VDD)["q_swing_pct"] == pytest.approx(100.0)
    write_raw(tmp_path / "core_divider.raw", {"time": time, "v(q)": 0.9 * q, "v(vdd)": np.full_like(time, VDD)})
    assert core_divider(tmp_path, VDD)["q_swing_pct"] < 95
    write_raw(tmp_path / "core_divider.raw", {"time": time, "v(q)": q})
    with pytest.raises(PostError):
        core_divider(tmp_path, VDD)


def test_divide_ratio_when_tout_rises_with_a_clk_edge(tmp_path):
    _runs(tmp_path)
    # TOUT rises 1 ps after every eighth CLK rise, the case where a count of
    # the rises between TOUT rises loses one at an end
    time, clk = clock(80e-9, 1e9, VDD)
    rises = np.arange(0.5e-9, 80e-9, 1e-9) - 20e-12
    tout = np.zeros_like(time)
    for first in rises[::8]:
        tout = np.where((time >= first + 1e-12) & (time < first + 4e-9 + 1e-12), VDD, tout)
    write_raw(tmp_path / "function_test.raw", {"time": time, "v(clk)": clk, "v(tout)": tout})
    assert function(tmp_path, VDD)["divide_ratio"] == 8


def test_clock_count_holds_when_tout_sits_on_a_clock_rise():
    # TOUT rises about a whole CLK period after the rise that toggles it, a
    # little early at one end and a little late at the other
    rises = np.arange(0.0, 30.0, 1.0)
    assert clock_rises_between(rises, 7.99, 16.01, 0.5) == 8
    assert clock_rises_between(rises, 7.99, 24.01, 0.5) == 16


def test_clock_count_needs_a_rise_before_the_first_period():
    with pytest.raises(PostError):
        clock_rises_between(np.arange(8.0, 30.0, 1.0), 7.99, 16.01, 0.5)
    with pytest.raises(PostError):
        clock_rises_between([], 7.99, 16.01, 0.5)
