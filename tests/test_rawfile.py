import numpy as np
import pytest

from countclock import RawFileError, frequency, read_raw
from conftest import CASES


def test_sine_frequency_binary_and_ascii(run_deck):
    folder = run_deck("sine.sp")
    for name in ("sine_binary.raw", "sine_ascii.raw"):
        waves = read_raw(folder / name)
        measured = frequency(waves["time"], waves["v(a)"], 0.6, hysteresis=0.1)
        assert measured == pytest.approx(1.37e9, rel=1e-3), name


def test_binary_and_ascii_agree(run_deck):
    folder = run_deck("sine.sp")
    binary = read_raw(folder / "sine_binary.raw")
    ascii_ = read_raw(folder / "sine_ascii.raw")
    assert np.allclose(binary["v(a)"], ascii_["v(a)"], atol=1e-9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="No such file"):
        read_raw(tmp_path / "absent.raw")


def test_garbled_header_fails():
    with pytest.raises(RawFileError, match="bad count"):
        read_raw(CASES / "garbled_header.txt")


def test_truncated_binary_fails(run_deck, tmp_path):
    folder = run_deck("sine.sp")
    data = (folder / "sine_binary.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) - 100])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(cut)


def test_truncated_ascii_fails(run_deck, tmp_path):
    folder = run_deck("sine.sp")
    text = (folder / "sine_ascii.raw").read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[: len(text) // 2])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(cut)


def test_header_only_fails(tmp_path):
    head = tmp_path / "head.raw"
    head.write_text("Title: x\nPlotname: y\nFlags: real\n")
    with pytest.raises(RawFileError):
        read_raw(head)
