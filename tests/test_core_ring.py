import numpy as np
import pytest

from conftest import write_raw
from countclock.post import core_ring

VDD = 1.2
STEP = 5e-12


def clock(stop, frequency, high=VDD):
    """Clock with 40 ps edges between 0 and high."""
    time = np.arange(0.0, stop, STEP)
    cycle = (time * frequency) % 1.0
    inside = np.where(cycle < 0.75, np.minimum(cycle, 0.5 - cycle), cycle - 1.0)
    return time, high * np.clip(0.5 + inside / (40e-12 * frequency), 0.0, 1.0)


def _run(folder, name, frequency, high=VDD):
    time, clk = clock(10e-9, frequency, high)
    write_raw(folder / f"{name}.raw", {"time": time, "v(clk)": clk, "v(vdd)": np.full_like(time, VDD)})


def test_swing_at_the_top_and_at_1ghz(tmp_path):
    _run(tmp_path, "core_ring", 2.1e9)
    _run(tmp_path, "core_ring_1ghz", 1.0e9, high=0.9 * VDD)
    figures = core_ring(tmp_path, VDD)
    assert figures["clk_swing_pct"] == pytest.approx(100.0)
    assert figures["clk_swing_1ghz_pct"] == pytest.approx(90.0, abs=0.1)


def test_missing_1ghz_run_fails(tmp_path):
    _run(tmp_path, "core_ring", 2.1e9)
    with pytest.raises(Exception, match="core_ring_1ghz"):
        core_ring(tmp_path, VDD)
