import numpy as np
import pytest

from conftest import write_raw
from countclock.post import SELFTEST_COUNT, PostError, selftest

VDD = 1.2
STEP = 50e-12
STOP = 1.18e-6
START = 60e-9

# REFCLK crosses 0.6 V 50 ps into each 100 ps rise, so the window is (70.05, 1070.05] ns
OPENS = 70.05e-9
CLOSES = 1070.05e-9


def _refclk(time):
    phase = np.clip((time - 10e-9) % 20e-9, 0.0, None)
    rising = np.clip(phase / 100e-12, 0.0, 1.0)
    falling = np.clip((phase - 10e-9) / 100e-12, 0.0, 1.0)
    return np.where(time < 10e-9, 0.0, VDD * (rising - falling))


def _run(folder, period, count, first_rise=3.05e-9, done=1.0, drop=(), stop=STOP):
    """A sine CLK8 whose rises cross 0.6 V at first_rise + k period, START at 60 ns, and the counter's outputs at the end."""
    time = np.arange(0.0, stop, STEP)
    waves = {"time": time, "v(refclk)": _refclk(time)}
    waves["v(clk8)"] = VDD / 2 * (1 + np.sin(2 * np.pi * (time - first_rise) / period))
    waves["v(start)"] = np.where((time > START) & (time < START + 40e-9), VDD, 0.0)
    final = time > stop - 20e-9
    bits = {signal: (count >> (8 - index)) & 1 for index, signal in enumerate(SELFTEST_COUNT)}
    levels = {"v(done)": done, "v(pass)": 1.0} | {signal: float(bit) for signal, bit in bits.items()}
    for signal, level in levels.items():
        waves[signal] = np.where(final, level, 0.0)
    for signal in drop:
        del waves[signal]
    write_raw(folder / "selftest.raw", waves)


def _edges(period, first_rise):
    rises = first_rise + period * np.arange(0, int(STOP / period) + 1)
    return int(np.count_nonzero((rises > OPENS) & (rises <= CLOSES)))


def test_deck_counts_edges_in_window(run_deck):
    figures = selftest(run_deck("selftest_window.sp"), VDD)
    assert figures["window_edges"] == 101
    assert figures["expected_counts"] == pytest.approx(1000 / 9.9, rel=1e-4)
    assert figures["count"] == 101
    assert figures["count_error"] == 0 and figures["count_error_abs"] == 0
    # the nearest CLK8 rise is 2.2 ns after the window closes
    assert figures["window_margin_ps"] == pytest.approx(2200, abs=1)


@pytest.mark.parametrize("count, error", [(101, 0), (102, 1), (100, -1)])
def test_one_count_off_is_caught(tmp_path, count, error):
    # 101.01 counts are expected, so a tolerance of one count around it takes 102 as well
    _run(tmp_path, 9.9e-9, count)
    figures = selftest(tmp_path, VDD)
    assert figures["window_edges"] == _edges(9.9e-9, 3.05e-9) == 101
    assert figures["count_error"] == error
    assert figures["count_error_abs"] == abs(error)


@pytest.mark.parametrize("first_rise, edges", [(3.05e-9, 101), (8.05e-9, 100)])
def test_phase_sets_the_edge_count(tmp_path, first_rise, edges):
    # 100.5 periods in the window: the phase decides between 100 and 101 rises
    _run(tmp_path, 9.95e-9, edges, first_rise=first_rise)
    figures = selftest(tmp_path, VDD)
    assert figures["window_edges"] == _edges(9.95e-9, first_rise) == edges
    assert figures["count_error"] == 0
    _run(tmp_path, 9.95e-9, 201 - edges, first_rise=first_rise)
    assert selftest(tmp_path, VDD)["count_error"] == 201 - 2 * edges


def test_rise_on_the_closing_edge_counts(tmp_path):
    # a rise 1 ps before the close is inside, 1 ps after the open also
    period = (CLOSES - OPENS - 2e-12) / 100
    _run(tmp_path, period, 101, first_rise=OPENS + 1e-12 - period)
    figures = selftest(tmp_path, VDD)
    assert figures["window_edges"] == 101
    assert figures["window_margin_ps"] == pytest.approx(1, abs=0.2)


def test_count_bits_most_significant_first(tmp_path):
    # 256 and 1 differ only in which end of the bus is set
    _run(tmp_path, 1e-9 / 0.2556, 256, first_rise=1.0e-9)
    assert selftest(tmp_path, VDD)["count"] == 256
    _run(tmp_path, 200e-9, 1)
    assert selftest(tmp_path, VDD)["count"] == 1


def test_done_low_fails(tmp_path):
    _run(tmp_path, 10e-9, 100, done=0.0)
    with pytest.raises(PostError, match="DONE"):
        selftest(tmp_path, VDD)


@pytest.mark.parametrize("signal", ["v(count3)", "v(refclk)", "v(clk8)"])
def test_missing_signal_fails(tmp_path, signal):
    _run(tmp_path, 10e-9, 100, drop=(signal,))
    with pytest.raises(PostError, match=signal.replace("(", r"\(").replace(")", r"\)")):
        selftest(tmp_path, VDD)


def test_window_cut_short_fails(tmp_path):
    _run(tmp_path, 10e-9, 100, stop=1.05e-6)
    with pytest.raises(PostError, match="REFCLK edges"):
        selftest(tmp_path, VDD)


def test_output_between_levels_fails(tmp_path):
    _run(tmp_path, 10e-9, 100, done=0.5)
    with pytest.raises(PostError, match="between levels"):
        selftest(tmp_path, VDD)
