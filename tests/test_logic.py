import pytest

from countclock.logic import BENCHES, LogicError, parse_summary

CHECKS = BENCHES["selftest_tb"]["summary"]
RESET = BENCHES["selftest_reset_tb"]["summary"]


def test_summary_gives_figure():
    text = "FAIL at 1400.0 ns: pass 0, expected 1\nsummary: checks = 311, failures = 2\n"
    assert parse_summary(text, CHECKS) == 2
    assert parse_summary("summary: samples = 5, unknown_outputs = 0", RESET) == 0


@pytest.mark.parametrize(
    "text",
    [
        "",
        "bench stalled at 200000.0 ns\n",
        "summary: checks = 311, failures = x\n",
        "summary: checks = 0, failures = 0\n",
        "summary: checks = 3, failures = 0\nsummary: checks = 3, failures = 0\n",
        "summary: samples = 5, unknown_outputs = 0\n",
    ],
)
def test_bad_summary_is_an_error(text):
    with pytest.raises(LogicError):
        parse_summary(text, CHECKS)
