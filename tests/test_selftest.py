import numpy as np
import pytest

from countclock.post import SELFTEST_COUNT, PostError, selftest

VDD = 1.2
STEP = 50e-12
STOP = 1.18e-6
START = 60e-9
SIGNALS = ("v(clk8)", "v(start)", "v(done)", "v(pass)", *SELFTEST_COUNT)


def _write_raw(path, waves):
    time = waves["time"]
    names = list(waves)
    lines = [
        "Title: selftest case",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(time)}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(time)):
        lines.append(f" {point}\t{waves[names[0]][point]:.15e}")
        lines += [f"\t{waves[name][point]:.15e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def _run(folder, divided, count, done=1.0, drop=()):
    """A sine CLK/8 at divided Hz, START at 60 ns, and the counter's bridged outputs at the end."""
    time = np.arange(0.0, STOP, STEP)
    waves = {"time": time, "v(clk8)": VDD / 2 * (1 - np.cos(2 * np.pi * divided * time))}
    waves["v(start)"] = np.where((time > START) & (time < START + 40e-9), VDD, 0.0)
    final = time > STOP - 20e-9
    bits = {signal: (count >> (8 - index)) & 1 for index, signal in enumerate(SELFTEST_COUNT)}
    levels = {"v(done)": done, "v(pass)": 1.0} | {signal: float(bit) for signal, bit in bits.items()}
    for signal, level in levels.items():
        waves[signal] = np.where(final, level, 0.0)
    for signal in drop:
        del waves[signal]
    _write_raw(folder / "selftest.raw", waves)


def test_count_against_known_frequency(tmp_path):
    _run(tmp_path, 105.3e6, 105)
    figures = selftest(tmp_path, VDD)
    assert figures["f_clk8_mhz"] == pytest.approx(105.3, rel=2e-3)
    assert figures["count"] == 105
    assert figures["count_error"] == pytest.approx(0.3, abs=0.05)


def test_count_bits_most_significant_first(tmp_path):
    # 256 and 1 differ only in which end of the bus is set
    _run(tmp_path, 255.6e6, 256)
    assert selftest(tmp_path, VDD)["count"] == 256
    _run(tmp_path, 5e6, 1)
    assert selftest(tmp_path, VDD)["count"] == 1


def test_error_either_side(tmp_path):
    _run(tmp_path, 100e6, 102)
    high = selftest(tmp_path, VDD)["count_error"]
    _run(tmp_path, 100e6, 98)
    low = selftest(tmp_path, VDD)["count_error"]
    assert high == pytest.approx(2, abs=0.05) and low == pytest.approx(2, abs=0.05)


def test_done_low_fails(tmp_path):
    _run(tmp_path, 100e6, 100, done=0.0)
    with pytest.raises(PostError, match="DONE"):
        selftest(tmp_path, VDD)


def test_missing_output_fails(tmp_path):
    _run(tmp_path, 100e6, 100, drop=("v(count3)",))
    with pytest.raises(PostError, match="count3"):
        selftest(tmp_path, VDD)


def test_output_between_levels_fails(tmp_path):
    _run(tmp_path, 100e6, 100, done=0.5)
    with pytest.raises(PostError, match="between levels"):
        selftest(tmp_path, VDD)
