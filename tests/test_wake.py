import numpy as np
import pytest

from countclock.post import PostError, wake

VDD = 1.2
FINAL = 62.5e6
STEP = 20e-12


def _write_ascii_raw(path, time, value):
    lines = [
        "Title: wake case",
        "Plotname: Transient Analysis",
        "Flags: real",
        "No. Variables: 2",
        f"No. Points: {len(time)}",
        "Variables:",
        "\t0\ttime\ttime",
        "\t1\tv(tout)\tvoltage",
        "Values:",
    ]
    for index, (moment, level) in enumerate(zip(time, value)):
        lines.append(f" {index}\t{moment:.15e}")
        lines.append(f"\t{level:.15e}")
    path.write_text("\n".join(lines) + "\n")


def _divided_clock(path, stop, enable, tail, tau):
    """A sine whose frequency settles as FINAL * (1 - tail * exp(-t / tau)) after enable."""
    time = np.arange(0.0, stop, STEP)
    since = np.clip(time - enable, 0.0, None)
    phase = FINAL * (since - tail * tau * (1 - np.exp(-since / tau)))
    value = np.where(time < enable, 0.0, VDD / 2 * (1 - np.cos(2 * np.pi * phase)))
    _write_ascii_raw(path, time, value)


def _write_runs(folder, tail, tau, settled_tail=0.0):
    _divided_clock(folder / "wake_first.raw", 370e-9, 1.03e-9, tail, tau)
    _divided_clock(folder / "wake_second.raw", 480e-9, 110.03e-9, tail, tau)
    _divided_clock(folder / "wake_settled.raw", 360e-9, 0.0, settled_tail, tau)


def test_settled_clock_has_no_error(tmp_path):
    _write_runs(tmp_path, tail=0.0, tau=50e-9)
    figures = wake(tmp_path, VDD)
    assert figures["f_final_mhz"] == pytest.approx(62.5, rel=1e-4)
    assert figures["error_pct"] < 0.01
    assert figures["cycles_enable1"] >= 3 and figures["cycles_enable2"] >= 3


def test_slow_tail_against_settled_reference(tmp_path):
    # 0.3 exp(-3) leaves the clock 1.49 % low 300 ns after enable. A reference
    # taken from the same run's last 100 ns, still 0.74 % low, would read 0.75 %.
    tail, tau = 0.3, 100e-9
    _write_runs(tmp_path, tail, tau)
    figures = wake(tmp_path, VDD)
    # the first whole cycle starts within one period after the 300 ns mark
    latest = 100 * tail * np.exp(-(300e-9 + 2 / FINAL) / tau)
    assert latest < figures["error_pct"] < 100 * tail * np.exp(-300e-9 / tau)
    assert figures["error_pct"] > 1.0

    same_run_reference = FINAL * (1 - tail * np.exp(-(370e-9 - 50e-9) / tau))
    assert 100 * (1 - FINAL * (1 - tail * np.exp(-3)) / same_run_reference) < 1.0


def test_unsettled_reference_fails(tmp_path):
    _write_runs(tmp_path, tail=0.0, tau=100e-9, settled_tail=0.3)
    with pytest.raises(PostError, match="drifts"):
        wake(tmp_path, VDD)


def test_clock_that_never_starts_reads_full_error(tmp_path):
    _write_runs(tmp_path, tail=0.0, tau=50e-9)
    time = np.arange(0.0, 370e-9, STEP)
    _write_ascii_raw(tmp_path / "wake_first.raw", time, np.zeros_like(time))
    figures = wake(tmp_path, VDD)
    assert figures["error_enable1_pct"] == 100.0
    assert figures["error_pct"] == 100.0


def test_missing_run_fails(tmp_path):
    _write_runs(tmp_path, tail=0.0, tau=50e-9)
    (tmp_path / "wake_second.raw").unlink()
    with pytest.raises(Exception, match="No such file"):
        wake(tmp_path, VDD)
