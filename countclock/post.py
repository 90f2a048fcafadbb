"""Figures of the whole-macro decks, from the raw files that each deck writes.

Run as `python3 -m countclock.post BENCH [FOLDER]` after the deck; FOLDER
defaults to $SIGNOFF_DIR. Each figure is printed as `name = value`. A missing
file, a clock that never starts where one is needed, or an unreadable wave
ends the run with an error, never with a made-up figure.
"""

import os
import sys
from pathlib import Path

import numpy as np

from countclock import enable
from countclock.measure import MeasureError, crossings, cycle_frequencies, cycle_swing, duty_cycle, frequency, swing
from countclock.rawfile import RawFileError, read_raw

# span deck: d steps down from the top of the control range
SPAN_TOP = 0.8
SPAN_STEP = 0.05

# wake deck: the first run's EN rises at 1 ns, the second run's rises again at
# 110 ns after a 100 ns disable, and the settled run keeps EN high throughout
WAKE_RUNS = (("wake_first.raw", 1.03e-9), ("wake_second.raw", 110.03e-9))
WAKE_DELAY = 300e-9
WAKE_WINDOW = 60e-9
WAKE_SETTLED = 1e-3

# function deck: its last run holds the low test setting at the top of the supply range
FUNCTION_HIGH_SUPPLY = 1.32

# function deck's enable run: EN drops for 2 ns at 60 ns, falls at 260 ns and rises at 370 ns
ENABLE_GLITCH = 60e-9
ENABLE_GLITCH_WINDOW = 200e-9
ENABLE_OFF = 260e-9
ENABLE_ON = 370e-9
ENABLE_SETTLED = 40e-9
ENABLE_LAST_PULSE = 60e-9
ENABLE_STANDBY = 100e-9
ENABLE_STANDBY_WINDOW = 10e-9

# selftest deck: the window is 50 REFCLK cycles, from the first REFCLK rise
# after START rises; the counter sees its pins through bridges that switch at
# 0.6 V, and COUNT is bridged out most significant bit first
SELFTEST_CYCLES = 50
SELFTEST_THRESHOLD = 0.6
SELFTEST_COUNT = tuple(f"v(count{bit})" for bit in range(8, -1, -1))

# the drawn blocks' benches are read from 4 ns on, after their start-up
CORE_START = 4e-9

# A clock runs when it crosses 10 % and 90 % of VDD this often in the window.
# Runs that start from an operating point are measured from 40 ns on, once the
# rails have taken up the ring's current, though they still read a few percent high.
MIN_CYCLES = 4
WINDOW_START = 40e-9

# A settled reading is the last of two windows at the end of a run, and it is
# refused when the frequency moves by more than 0.1 % or the duty by more than
# 0.1 point from the window before.
SETTLED_WINDOW = 20e-9
SETTLED_DRIFT = 1e-3
SETTLED_DUTY_DRIFT = 0.1


class PostError(RuntimeError):
    pass


class SettleError(PostError):
    """A reading refused for drift, which keeps the reading so that it can still be printed."""

    def __init__(self, message, reading):
        super().__init__(message)
        self.reading = reading


def _supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise PostError("SIGNOFF_VDD is not set to a number") from None


def _wave(folder, name, signal):
    waves = read_raw(Path(folder) / name)
    if signal not in waves:
        raise PostError(f"{name} has no {signal}")
    return waves["time"], waves[signal]


def full_swing(time, value, vdd, start=WINDOW_START, stop=None):
    """Frequency and duty of a clock that swings from under 10 % to over 90 % of VDD.

    Returns None when it does not run that way for MIN_CYCLES cycles in the window.
    """
    level, band = vdd / 2, 0.4 * vdd
    rises, _ = crossings(time, value, level, band, start, stop)
    if len(rises) < MIN_CYCLES + 1:
        return None
    return (
        frequency(time, value, level, band, start, stop, MIN_CYCLES),
        duty_cycle(time, value, level, band, start, stop, MIN_CYCLES),
    )


def settled(time, value, vdd, what, guard="frequency", window=SETTLED_WINDOW):
    """Frequency, duty and their drifts over the last two windows of a run.

    The frequency and duty are those of the last window, and the drifts their
    changes from the window before, the frequency's in percent and the duty's in
    points, both as magnitudes. The guard names the one that must hold still:
    "frequency" within SETTLED_DRIFT, or "duty" within SETTLED_DUTY_DRIFT.
    """
    if guard not in ("frequency", "duty"):
        raise ValueError(f"guard must be 'frequency' or 'duty', not {guard!r}")
    stop = time[-1]
    earlier = full_swing(time, value, vdd, start=stop - 2 * window, stop=stop - window)
    last = full_swing(time, value, vdd, start=stop - window, stop=stop)
    if earlier is None or last is None:
        raise PostError(f"the counter clock does not run full swing in the last two windows of {what}")
    reading = {
        "frequency": last[0],
        "duty": last[1],
        "drift_pct": 100 * abs(last[0] / earlier[0] - 1),
        "duty_drift": abs(last[1] - earlier[1]),
    }
    if guard == "frequency" and reading["drift_pct"] > 100 * SETTLED_DRIFT:
        raise SettleError(f"{what} still drifts by {reading['drift_pct']:.3f} % between its last two windows", reading)
    if guard == "duty" and reading["duty_drift"] > SETTLED_DUTY_DRIFT:
        raise SettleError(f"the duty of {what} still moves by {reading['duty_drift']:.3f} points between its last two windows", reading)
    return reading


def span(folder, vdd):
    steps = [path for path in Path(folder).glob("span_*.raw") if path.stem.split("_")[1].isdigit()]
    files = sorted(steps, key=lambda path: int(path.stem.split("_")[1]))
    if not files:
        raise PostError(f"no span_*.raw in {folder}")
    figures = {}
    bottom = None
    for path in files:
        step = int(path.stem.split("_")[1])
        d = SPAN_TOP - SPAN_STEP * step
        time, clk = _wave(folder, path.name, "v(clk)")
        running = full_swing(time, clk, vdd)
        tag = f"d{d:.2f}".replace(".", "p")
        figures[f"f_{tag}_ghz"] = running[0] / 1e9 if running else 0.0
        if running is None:
            break
        bottom = running[0] / 1e9
    if bottom is None:
        _print(figures)
        raise PostError("no step of the descent runs full swing")
    figures["f_bottom_ghz"] = bottom

    time, clk = _wave(folder, "span_top_settled.raw", "v(clk)")
    try:
        top = settled(time, clk, vdd, "span_top_settled.raw")
    except SettleError as error:
        figures["f_top_ghz"] = error.reading["frequency"] / 1e9
        figures["f_top_drift_pct"] = error.reading["drift_pct"]
        _print(figures)
        raise
    except PostError:
        _print(figures)
        raise PostError("the counter clock does not run full swing at the top of the control range") from None
    figures["f_top_ghz"] = top["frequency"] / 1e9
    figures["f_top_drift_pct"] = top["drift_pct"]
    return figures


def _setting(figures, setting, reading):
    figures[f"f_{setting}_ghz"] = reading["frequency"] / 1e9
    figures[f"f_{setting}_drift_pct"] = reading["drift_pct"]
    figures[f"duty_{setting}_pct"] = reading["duty"]
    figures[f"duty_{setting}_drift_pct"] = reading["duty_drift"]


def duty(folder, vdd):
    # the start run's last 40 ns are also the top of the control range
    time, clk = _wave(folder, "duty_start.raw", "v(clk)")
    top = full_swing(time, clk, vdd, start=time[-1] - 40e-9)
    figures = {"started": 1 if top else 0}
    if top is None:
        _print(figures)
        raise PostError("the counter clock does not run full swing at the top of the control range")
    figures["f_top_ghz"] = top[0] / 1e9
    figures["duty_top_pct"] = top[1]

    # duty is held over the span, at its top and bottom, each read once settled
    duties = []
    for setting in ("span", "low"):
        time, clk = _wave(folder, f"duty_{setting}.raw", "v(clk)")
        try:
            reading = settled(time, clk, vdd, f"duty_{setting}.raw", guard="duty")
        except SettleError as error:
            _setting(figures, setting, error.reading)
            _print(figures)
            raise
        except PostError:
            _print(figures)
            raise
        _setting(figures, setting, reading)
        duties.append(reading["duty"])
    figures["f_bottom_ghz"] = figures.pop("f_low_ghz")
    figures["duty_min_pct"] = min(duties)
    figures["duty_max_pct"] = max(duties)
    return figures


def _window_frequency(starts, ends, each, begin, end):
    chosen = each[(starts >= begin) & (ends <= end)]
    if len(chosen) < 2:
        raise PostError(f"fewer than two divided-clock cycles between {begin * 1e9:.0f} and {end * 1e9:.0f} ns")
    return chosen.mean()


def _cycles(folder, name, vdd):
    time, tout = _wave(folder, name, "v(tout)")
    starts, each = cycle_frequencies(time, tout, vdd / 2, 0.4 * vdd)
    return time[-1], starts, starts + 1.0 / each, each


def wake(folder, vdd):
    # The reference is the settled run's last window, and only once the window
    # before it agrees, because the loops' slowest tail runs for tens of ns.
    stop, starts, ends, each = _cycles(folder, "wake_settled.raw", vdd)
    earlier = _window_frequency(starts, ends, each, stop - 2 * WAKE_WINDOW, stop - WAKE_WINDOW)
    reference = _window_frequency(starts, ends, each, stop - WAKE_WINDOW, stop)
    drift = abs(earlier / reference - 1)
    figures = {"f_final_mhz": reference / 1e6, "settled_drift_pct": 100 * drift}
    if drift > WAKE_SETTLED:
        _print(figures)
        raise PostError(f"the settled run still drifts by {100 * drift:.3f} % between its last two windows")

    # A run with no whole cycle after the delay means the clock had not started: 100 %.
    worst = 0.0
    for number, (name, enable) in enumerate(WAKE_RUNS, start=1):
        try:
            stop, starts, ends, each = _cycles(folder, name, vdd)
            chosen = each[(starts >= enable + WAKE_DELAY) & (ends <= stop)]
        except MeasureError:
            chosen = np.array([])
        error = 100 * np.max(np.abs(chosen / reference - 1)) if len(chosen) else 100.0
        figures[f"cycles_enable{number}"] = len(chosen)
        figures[f"error_enable{number}_pct"] = error
        worst = max(worst, error)
    figures["error_pct"] = worst
    return figures


def clock_rises_between(clock_rises, begin, end, half):
    """CLK rises over the TOUT periods from begin to end.

    TOUT rises a fixed delay after a CLK rise, and where that delay sits near a
    whole CLK period a count between the TOUT rises themselves came out one
    short, so both ends of the count move back by half a CLK period.
    """
    clock_rises = np.asarray(clock_rises, dtype=float)
    if not clock_rises.size or not clock_rises[0] < begin - half:
        raise PostError("CLK does not rise before the first whole TOUT period")
    return int(np.count_nonzero((clock_rises > begin - half) & (clock_rises <= end - half)))


def function(folder, vdd):
    time, clk = _wave(folder, "function_test.raw", "v(clk)")
    _, tout = _wave(folder, "function_test.raw", "v(tout)")
    start = WINDOW_START
    divided_rises, _ = crossings(time, tout, vdd / 2, 0.4 * vdd, start)
    if len(divided_rises) < 3:
        raise PostError(f"{len(divided_rises)} TOUT rising edges with the test output on")
    # both clocks over the same span, from the first to the last TOUT rise
    begin, end = divided_rises[0], divided_rises[-1]
    clock = full_swing(time, clk, vdd, start=begin, stop=end)
    if clock is None:
        raise PostError("the counter clock does not run full swing at the top of the control range")
    divided = (len(divided_rises) - 1) / (end - begin)
    # Counting CLK rises over whole TOUT periods gives the ratio of the two
    # frequencies over one interval, free of the slow drift of the rails.
    clock_rises, _ = crossings(time, clk, vdd / 2, 0.4 * vdd)
    half = np.median(np.diff(clock_rises)) / 2 if len(clock_rises) > 2 else np.inf
    counted = clock_rises_between(clock_rises, begin, end, half)
    figures = {
        "f_clk_ghz": clock[0] / 1e9,
        "clk_duty_pct": clock[1],
        "f_tout_mhz": divided / 1e6,
        "divide_ratio": counted / (len(divided_rises) - 1),
        "clk_swing_pct": cycle_swing(time, clk, vdd, start=start),
    }

    time, clk = _wave(folder, "function_quiet.raw", "v(clk)")
    _, tout = _wave(folder, "function_quiet.raw", "v(tout)")
    if full_swing(time, clk, vdd) is None:
        raise PostError("the counter clock stopped in the test-off run, so TOUT quiet means nothing")
    # every TOUT edge of the run counts, not only those in the window
    rises, falls = crossings(time, tout, vdd / 2, 0.1 * vdd)
    figures["tout_edges_test_low"] = len(rises) + len(falls)

    time, clk = _wave(folder, "function_hold.raw", "v(clk)")
    figures["clk_max_en_low_pct"] = 100 * swing(time, clk, start=2e-9)[1] / vdd

    # low test setting at the top of the supply range
    time, clk = _wave(folder, "function_high_supply.raw", "v(clk)")
    running = full_swing(time, clk, FUNCTION_HIGH_SUPPLY)
    if running is None:
        _print(figures)
        raise PostError("the counter clock does not run full swing at d = 0.62 V and 1.32 V")
    figures["f_high_supply_ghz"] = running[0] / 1e9
    figures["clk_swing_high_supply_pct"] = cycle_swing(time, clk, FUNCTION_HIGH_SUPPLY, start=WINDOW_START)
    figures.update(enable_edges(folder, vdd))
    return figures


def enable_edges(folder, vdd):
    waves = read_raw(Path(folder) / "function_enable.raw")
    for signal in ("v(clk)", "i(vsupply)", "v(xdut.p1)", "v(xdut.rtop)", "v(xdut.rbot)"):
        if signal not in waves:
            raise PostError(f"function_enable.raw has no {signal}")
    time, clk = waves["time"], waves["v(clk)"]
    if time[-1] < ENABLE_ON + 100e-9:
        raise PostError("the enable run ends before the restart can be seen")

    # settled period, just before EN falls
    settled = 1 / frequency(time, clk, vdd / 2, 0.4 * vdd, ENABLE_OFF - ENABLE_SETTLED, ENABLE_OFF)
    figures = {"f_before_off_ghz": 1e-9 / settled}

    # the glitch must leave the clock running
    longest = enable.longest_period(time, clk, vdd, ENABLE_GLITCH, ENABLE_GLITCH + ENABLE_GLITCH_WINDOW)
    figures["glitch_period_ratio"] = longest / settled

    # no high phase cut short as the clock stops; the window opens half a period before EN falls
    rises, falls = crossings(time, clk, vdd / 2, 0.4 * vdd, ENABLE_OFF - ENABLE_SETTLED, ENABLE_OFF)
    opening = falls[-1] if len(falls) else ENABLE_OFF - settled
    shortest = enable.shortest_high(time, clk, vdd, opening, ENABLE_OFF + ENABLE_LAST_PULSE)
    figures["last_pulse_pct"] = 100 * shortest / (settled / 2)

    # standby supply current, from the transient
    begin = ENABLE_OFF + ENABLE_STANDBY
    chosen = (time >= begin) & (time <= begin + ENABLE_STANDBY_WINDOW)
    current = np.trapezoid(waves["i(vsupply)"][chosen], time[chosen]) / (time[chosen][-1] - time[chosen][0])
    figures["standby_ua"] = -1e6 * float(current)

    # restart: clock edges before the ring's first full-swing cycle
    ring = enable.ring_start(time, waves["v(xdut.p1)"], waves["v(xdut.rtop)"], waves["v(xdut.rbot)"], ENABLE_ON)
    figures["ring_start_ns"] = 1e9 * (ring - ENABLE_ON)
    figures["first_edges"] = enable.early_edges(time, clk, vdd, ENABLE_ON, ring)
    return figures


def selftest(folder, vdd):
    waves = read_raw(Path(folder) / "selftest.raw")
    for signal in ("v(refclk)", "v(clk8)", "v(start)", "v(done)", "v(pass)", *SELFTEST_COUNT):
        if signal not in waves:
            raise PostError(f"selftest.raw has no {signal}")
    time = waves["time"]
    level, band = SELFTEST_THRESHOLD, 0.4 * vdd

    # window from the REFCLK edge that takes START, for 50 REFCLK cycles
    start_rises, _ = crossings(time, waves["v(start)"], level, band)
    if len(start_rises) != 1:
        raise PostError(f"{len(start_rises)} START edges in the run, one expected")
    reference, _ = crossings(time, waves["v(refclk)"], level, band)
    after = reference[reference > start_rises[0]]
    if len(after) < SELFTEST_CYCLES + 1:
        raise PostError(f"{len(after)} REFCLK edges after START, {SELFTEST_CYCLES + 1} needed to close the window")
    opens, closes = after[0], after[SELFTEST_CYCLES]

    # The synchroniser's first flop takes the window on the first CLK8 rise after
    # it opens, the counter clears on the next and counts from the one after, and
    # the same two-rise lag closes it. COUNT is therefore the number of CLK8 rises
    # in (opens, closes], whatever the phase.
    divided_rises, _ = crossings(time, waves["v(clk8)"], level, band)
    edges = int(np.count_nonzero((divided_rises > opens) & (divided_rises <= closes)))
    if edges < 2:
        raise PostError(f"{edges} CLK8 rising edges inside the window")
    margin = np.min(np.abs(np.concatenate((divided_rises - opens, divided_rises - closes))))
    divided = frequency(time, waves["v(clk8)"], level, band, opens, closes)

    # counter outputs at the end of the run, through 0 to 1 V bridges
    final = {signal: waves[signal][-1] for signal in ("v(done)", "v(pass)", *SELFTEST_COUNT)}
    unsettled = [signal for signal, value in final.items() if 0.1 < value < 0.9]
    if unsettled:
        raise PostError(f"counter outputs between levels at the end of the run: {', '.join(unsettled)}")
    if final["v(done)"] < 0.5:
        raise PostError("DONE is not high at the end of the run")
    count = sum(1 << bit for bit, signal in enumerate(reversed(SELFTEST_COUNT)) if final[signal] > 0.5)
    return {
        "f_clk8_mhz": divided / 1e6,
        "expected_counts": divided * (closes - opens),
        "window_edges": edges,
        "window_margin_ps": 1e12 * margin,
        "count": count,
        "pass": 1 if final["v(pass)"] > 0.5 else 0,
        "count_error": count - edges,
        "count_error_abs": abs(count - edges),
    }


def _core_swing(folder, name, signal):
    """Per-cycle swing of a drawn block's output, against the bench's own supply node."""
    waves = read_raw(Path(folder) / f"{name}.raw")
    for wanted in (signal, "v(vdd)"):
        if wanted not in waves:
            raise PostError(f"{name}.raw has no {wanted}")
    time = waves["time"]
    chosen = time >= CORE_START
    supply = float(np.mean(waves["v(vdd)"][chosen]))
    return cycle_swing(time, waves[signal], supply, start=CORE_START)


def core_ring(folder, vdd):
    return {
        "clk_swing_pct": _core_swing(folder, "core_ring", "v(clk)"),
        "clk_swing_1ghz_pct": _core_swing(folder, "core_ring_1ghz", "v(clk)"),
    }


def core_divider(folder, vdd):
    return {"q_swing_pct": _core_swing(folder, "core_divider", "v(q)")}


BENCHES = {"core_ring": core_ring, "core_divider": core_divider, "span": span, "duty": duty, "wake": wake, "function": function, "selftest": selftest}


def _print(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in BENCHES:
        print(f"usage: python3 -m countclock.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        _print(BENCHES[argv[0]](folder, _supply()))
    except (PostError, RawFileError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
