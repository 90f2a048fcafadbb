import numpy as np
import pytest

from conftest import write_raw
from countclock.post import SettleError, PostError, duty, settled, span

VDD = 1.08
STEP = 10e-12


def clock(stop, frequency, duty_pct, tail=0.0, duty_tail=0.0, tau=50e-9):
    """Clock with 40 ps linear edges whose frequency settles as f (1 + tail e^(-t/tau)) and duty as duty + duty_tail e^(-t/tau)."""
    time = np.arange(0.0, stop, STEP)
    decay = np.exp(-time / tau)
    phase = frequency * (time + tail * tau * (1 - decay))
    level = (duty_pct + duty_tail * decay) / 100
    cycle = phase % 1.0
    # signed distance from the nearest edge, positive while high
    inside = np.where(cycle < (1 + level) / 2, np.minimum(cycle, level - cycle), cycle - 1.0)
    value = VDD * np.clip(0.5 + inside / (40e-12 * frequency), 0.0, 1.0)
    return time, value


def test_steady_clock_reads_its_last_window():
    time, value = clock(45e-9, 0.75e9, 48.0)
    reading = settled(time, value, VDD, "case")
    assert reading["frequency"] == pytest.approx(0.75e9, rel=1e-4)
    assert reading["duty"] == pytest.approx(48.0, abs=0.05)
    assert reading["drift_pct"] < 0.01 and reading["duty_drift"] < 0.01


def test_frequency_drift_is_refused():
    # 1 % at 5 ns decaying over 50 ns leaves 0.3 % between the windows
    time, value = clock(45e-9, 0.75e9, 48.0, tail=0.01)
    with pytest.raises(SettleError, match="drifts") as caught:
        settled(time, value, VDD, "case")
    assert 0.1 < caught.value.reading["drift_pct"] < 0.5
    # the duty guard lets the same run through and still reports the drift
    reading = settled(time, value, VDD, "case", guard="duty")
    assert reading["drift_pct"] == pytest.approx(caught.value.reading["drift_pct"])


def test_duty_drift_is_refused():
    time, value = clock(45e-9, 0.75e9, 48.0, duty_tail=1.0)
    with pytest.raises(SettleError, match="duty"):
        settled(time, value, VDD, "case", guard="duty")
    assert settled(time, value, VDD, "case")["duty_drift"] > 0.1


def test_stopped_clock_fails():
    time = np.arange(0.0, 45e-9, STEP)
    with pytest.raises(PostError, match="full swing"):
        settled(time, np.full_like(time, 0.5), VDD, "case")
    with pytest.raises(ValueError):
        settled(*clock(45e-9, 0.75e9, 48.0), VDD, "case", guard="both")


def _duty_runs(folder, span_duty, low_duty, low_tail=0.0, low_duty_tail=0.0):
    write_raw(folder / "duty_start.raw", dict(zip(("time", "v(clk)"), clock(80e-9, 1.33e9, 47.0))))
    write_raw(folder / "duty_span.raw", dict(zip(("time", "v(clk)"), clock(45e-9, 0.9e9, span_duty))))
    write_raw(folder / "duty_low.raw", dict(zip(("time", "v(clk)"), clock(45e-9, 0.3e9, low_duty, low_tail, low_duty_tail))))


@pytest.mark.parametrize("span_duty, low_duty", [(48.6, 53.2), (53.2, 48.6)])
def test_duty_extremes_in_either_order(tmp_path, span_duty, low_duty):
    _duty_runs(tmp_path, span_duty, low_duty)
    figures = duty(tmp_path, VDD)
    assert figures["started"] == 1
    assert figures["f_top_ghz"] == pytest.approx(1.33, rel=1e-3)
    assert figures["f_span_ghz"] == pytest.approx(0.9, rel=1e-3)
    assert figures["f_bottom_ghz"] == pytest.approx(0.3, rel=1e-3)
    assert figures["duty_min_pct"] == pytest.approx(48.6, abs=0.05)
    assert figures["duty_max_pct"] == pytest.approx(53.2, abs=0.05)
    assert figures["f_low_drift_pct"] < 0.01 and figures["duty_low_drift_pct"] < 0.01


def test_duty_reports_frequency_drift_and_refuses_moving_duty(tmp_path, capsys):
    _duty_runs(tmp_path, 48.6, 53.2, low_tail=0.02)
    figures = duty(tmp_path, VDD)
    assert figures["f_low_drift_pct"] > 0.1

    # the low setting still moving by 0.4 point, as read 40 ns after an operating point
    _duty_runs(tmp_path, 48.6, 53.2, low_duty_tail=3.0)
    with pytest.raises(SettleError, match="duty_low.raw"):
        duty(tmp_path, VDD)
    printed = capsys.readouterr().out
    assert "duty_low_drift_pct" in printed and "f_span_ghz" in printed


def test_duty_missing_or_garbled_run_fails(tmp_path):
    _duty_runs(tmp_path, 48.6, 53.2)
    (tmp_path / "duty_low.raw").unlink()
    with pytest.raises(Exception, match="No such file"):
        duty(tmp_path, VDD)
    time, value = clock(45e-9, 0.3e9, 50.0)
    write_raw(tmp_path / "duty_low.raw", {"time": time, "v(tout)": value})
    with pytest.raises(PostError, match="v\\(clk\\)"):
        duty(tmp_path, VDD)


def _span_runs(folder, top_tail):
    for step, frequency in enumerate((1.4e9, 1.0e9, 0.45e9)):
        write_raw(folder / f"span_{step}.raw", dict(zip(("time", "v(clk)"), clock(60e-9, frequency, 48.0))))
    write_raw(folder / "span_top_settled.raw", dict(zip(("time", "v(clk)"), clock(240e-9, 1.41e9, 48.0, top_tail))))


def test_span_top_settled_and_guarded(tmp_path):
    _span_runs(tmp_path, 0.0)
    figures = span(tmp_path, VDD)
    assert figures["f_top_ghz"] == pytest.approx(1.41, rel=1e-4)
    assert figures["f_bottom_ghz"] == pytest.approx(0.45, rel=1e-3)
    assert figures["f_top_drift_pct"] < 0.01

    # 0.3 exp(-4.4) still moves 0.1 % between the last two windows
    _span_runs(tmp_path, 0.3)
    with pytest.raises(SettleError, match="span_top_settled.raw"):
        span(tmp_path, VDD)
