"""Command benches of the whole macro: supply rejection, power and duty.

Run by signoff as `python3 -m countclock.bench {supply,power,duty,duty_band}` from the
project root. Each run writes its own decks into $SIGNOFF_DIR around the
corner's $SIGNOFF_HEADER and the cells in $SIGNOFF_NETLIST, and reads back the
raw files.
"""

import math
import os
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from countclock import post
from countclock.measure import MeasureError, crossings
from countclock.post import SETTLED_WINDOW, PostError, SettleError, full_swing, settled
from countclock.rawfile import RawFileError, read_raw

SEARCH_STEPS = 8
SEARCH_TOLERANCE = 0.005
SUPPLIES = (1.08, 1.20, 1.32)

# Every run starts from preset rails: the rails and drivers where a loaded
# operating point of the drivers holds them, and the ring on a snapshot of its
# own block run. From an operating point with EN high the drivers start without
# the ring's current and the clock still falls 0.75 % per 40 ns at 120 to 200 ns
# (ss_cold), while a preset run holds within 0.01 % from 10 ns on.
PRESET_SETTLE = 10e-9

# Block runs give the ring's and the restorer's average currents at two rail
# differences, the loaded d lies between them, and an exponential through both
# stands in for the blocks in the drivers' operating point. A table that ended
# at its block points and ran straight to zero below them left the preset 0.75 %
# fast at d = 0.73 V (ss_cold), where the loaded d fell under both points.
RAIL_RESISTANCE = 10.0

# the ring, restorer and divider on bench rails, loaded as in the macro
BLOCKS = """* blocks, loaded as in the macro
xring rtop rbot vmid 0 p1 p2 p3 p4 p5 p6 p7 ring
xrest vdd 0 en p1 p2 p3 p4 p5 p6 p7 clk ckdiv restorer
cclk clk 0 50f
xwckdiv ckdiv 0 cparasitic c=5f
xdiv1 vdd 0 en ckdiv clk2 tspc_div2
xdiv2 vdd 0 en clk2 clk4 tspc_div2
xdiv3 vdd 0 en clk4 clk8 tspc_div2
xwclk8 clk8 0 cparasitic c=10f
"""

BLOCK_SETTLE = 2e-9
BLOCK_WARMUP = 2
BLOCK_CYCLES = 3
BLOCK_SPREAD = 0.016

# duty: EN rises at 1 ns with the control at the top of the range, then the
# settings at the top of the span (about 1.0 GHz settled at ss_cold) and at the
# low test setting (0.29 to 0.31 GHz), whose periods at ss_cold, a little long,
# seed the block runs
DUTY_START = 250e-9
DUTY_SETTINGS = (("span", 0.745, 1.05e-9), ("low", 0.62, 3.6e-9))

# duty over the band: the control of each end of the span, 1.0 and 0.5 GHz, searched for each
# sample from its control at ss_cold with no mismatch, along the rise of ln f against d there
# (about 10 per volt between the duty bench's two settings), and read within 1 % of the end
BAND_ENDS = (("top", 1.0e9, 0.741), ("bottom", 0.5e9, 0.672))
BAND_SLOPE = 10.0
BAND_TOLERANCE = 0.01


def signoff_environment():
    """Run folder, corner header, cell netlist and supply of the run that signoff started."""
    try:
        return (
            Path(os.environ["SIGNOFF_DIR"]),
            Path(os.environ["SIGNOFF_HEADER"]),
            Path(os.environ["SIGNOFF_NETLIST"]),
            float(os.environ["SIGNOFF_VDD"]),
        )
    except (KeyError, ValueError) as error:
        raise PostError(f"signoff environment incomplete: {error}") from None


def simulate(folder, name, deck):
    """Write deck as NAME.sp in folder, run ngspice on it, keep NAME.log, and fail on any error."""
    (Path(folder) / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=900)
    (Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower().split("circuit:")[-1]:
        raise PostError(f"ngspice failed in {name}, see {name}.log")


def write_spiceinit(folder, root):
    """ngspice start-up file for the kit's compiled models, one thread, decks found from root."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    lines.append(f"setcs sourcepath = ( $sourcepath '{root}' )")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


class Stopped(PostError):
    pass


def period_average(time, value, begin, end):
    """Mean of a sampled wave over exactly [begin, end], with the ends interpolated."""
    inside = (time > begin) & (time < end)
    if not begin < end or begin < time[0] or end > time[-1]:
        raise PostError(f"no samples to average between {begin * 1e9:.3f} and {end * 1e9:.3f} ns")
    span = np.concatenate(([begin], time[inside], [end]))
    values = np.concatenate(([np.interp(begin, time, value)], value[inside], [np.interp(end, time, value)]))
    return float(np.trapezoid(values, span) / (end - begin))


@dataclass
class Loads:
    """Average block currents at two rail differences, and the ring's last state as shares of d."""

    d: tuple
    ring: tuple
    supply: tuple
    snapshot: list = field(default_factory=list)

    def expression(self, kind):
        """B-source current against v(rtop) - v(rbot): an exponential through both points, limited to 0.1 V past them."""
        first, second = getattr(self, kind)
        usable = all(math.isfinite(value) for value in (first, second, *self.d))
        if not usable or min(first, second) <= 0 or abs(self.d[0] - self.d[1]) < 1e-4:
            raise PostError(f"block {kind} currents {first:.3e} and {second:.3e} A at d = {self.d} give no load law")
        slope = (self.d[0] - self.d[1]) / math.log(first / second) if first != second else math.inf
        if slope <= 0:
            raise PostError(f"block {kind} current falls from {second:.3e} to {first:.3e} A as d rises over {self.d}")
        low, high = min(self.d) - 0.1, max(self.d) + 0.1
        if math.isinf(slope):
            return f"{second:.6e}"
        return f"{second:.6e} * exp((min(max(v(rtop) - v(rbot), {low:.5f}), {high:.5f}) - {self.d[1]:.6f}) / {slope:.6f})"


class Macro:
    """The whole macro in the shared fixture, at one corner."""

    def __init__(self):
        self.folder, self.header, self.netlist, self.vdd = signoff_environment()
        try:
            self.vmid = float(os.environ.get("SIGNOFF_VMID", "0.54"))
        except ValueError:
            raise PostError("SIGNOFF_VMID is not a number") from None
        self.root = Path.cwd()
        self.runs = 0
        write_spiceinit(self.folder, self.root)

    def head(self, title, vdd):
        return f"* {title}\n.include {self.header}\n.include {self.netlist}\n.include circuits/countclock.spice\n.param vdd = {vdd}\n"

    def _name(self, kind):
        self.runs += 1
        return f"{kind}{self.runs}"

    def macro_deck(self, name, d, vdd, stop, extra="", saved="v(clk) i(vsupply)"):
        return self.head(f"{name}: whole macro, d = {d:.5f} V at {vdd} V", vdd) + f"""
.include benches/macro.spice
.param d = {d:.6f}
.param testlevel = 0
{extra}
.option method=trap reltol=1e-4 rshunt=1e10
.control
set num_threads=1
tran 20p {stop * 1e9:g}n
write {name}.raw {saved}
.endc
.end
"""

    # preset runs

    def rails(self, name, control, vdd, loads=None):
        """Operating point of the bias and both drivers at a control, drawing the blocks' currents if given."""
        load_lines = ""
        if loads:
            load_lines = f"bring rtop rbot i = {loads.expression('ring')}\nbload vdd 0 i = {loads.expression('supply')}\n"
        deck = self.head(f"{name}: rails at a control of d = {control:.5f} V", vdd) + f"""
vsupply vddpin 0 {{vdd}}
rsupply vddpin vdd 0.5
vvmid vmidpin 0 {{vmid}}
rvmid vmidpin vmid 1k
vvctrl vctrlpin 0 {{vmid + {control / 2:.6f}}}
rvctrl vctrlpin vctrl 1k
ven en 0 {{vdd}}
xrails vdd 0 en vmid vctrl rtop rbot rtop divbot divbot countclock_rails
{load_lines}
.control
set num_threads=1
op
write {name}.raw
.endc
.end
"""
        simulate(self.folder, name, deck)
        state = read_raw(self.folder / f"{name}.raw")
        d = float(state["v(rtop)"][0] - state["v(rbot)"][0])
        if not np.isfinite(d) or abs(d - control) > 0.1:
            raise PostError(f"{name}: the drivers hold d = {d:.4f} V at a control of {control} V")
        return state

    def blocks(self, name, high, center, vdd, period):
        """Ring, restorer and divider on bench rails, at d = high and then BLOCK_SPREAD lower."""
        low = high - BLOCK_SPREAD
        for _ in range(2):
            step_at = BLOCK_SETTLE + (BLOCK_WARMUP + BLOCK_CYCLES) * period
            stop = step_at + (BLOCK_WARMUP + BLOCK_CYCLES) * period
            top = f"pwl(0 {center + high / 2:.6f} {step_at * 1e9:.4f}n {center + high / 2:.6f} {step_at * 1e9 + 0.05:.4f}n {center + low / 2:.6f})"
            bottom = f"pwl(0 {center - high / 2:.6f} {step_at * 1e9:.4f}n {center - high / 2:.6f} {step_at * 1e9 + 0.05:.4f}n {center - low / 2:.6f})"
            deck = self.head(f"{name}: ring, restorer and divider at d = {high:.4f} V, then {low:.4f} V", vdd) + f"""
vsupply vddpin 0 {{vdd}}
rsupply vddpin vdd 0.5
ven en 0 {{vdd}}
vtop top 0 {top}
vbot bot 0 {bottom}
vmid mid 0 {center:.6f}
rtop top rtop {RAIL_RESISTANCE}
rbot bot rbot {RAIL_RESISTANCE}
rmid mid vmid {RAIL_RESISTANCE}
ctop rtop 0 2p
cbot rbot 0 2p
crail rtop rbot 0.5p

{BLOCKS}
* one odd node kicks the ring
.ic v(p1)={center + high / 2:.6f} v(p2)={center - high / 2:.6f} v(p3)={center + high / 2:.6f} v(p4)={center - high / 2:.6f}

.option method=trap reltol=1e-4 rshunt=1e10
.control
set num_threads=1
save v(rtop) v(rbot) i(vtop) i(vsupply) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7)
tran 20p {stop * 1e9:.6g}n uic
write {name}.raw
.endc
.end
"""
            simulate(self.folder, name, deck)
            waves = read_raw(self.folder / f"{name}.raw")
            time = waves["time"]
            middle = (waves["v(rtop)"] + waves["v(rbot)"]) / 2
            taps, _ = crossings(time, waves["v(p1)"] - middle, 0.0, 0.1 * low)
            windows = [(step_at - BLOCK_CYCLES * period, step_at), (stop - BLOCK_CYCLES * period, stop)]
            edges = [taps[(taps >= begin) & (taps <= end)] for begin, end in windows]
            if all(len(chosen) >= 3 for chosen in edges):
                break
            if len(taps) < 3:
                raise Stopped(f"{name}: the ring does not oscillate at d = {high:.3f} V")
            period = 1.2 * float(np.median(np.diff(taps)))
        else:
            raise PostError(f"{name}: fewer than two ring periods in a window twice")

        def average(value, chosen):
            return period_average(time, value, chosen[0], chosen[-1])

        span = waves["v(rtop)"][-1] - waves["v(rbot)"][-1]
        return Loads(
            d=tuple(average(waves["v(rtop)"] - waves["v(rbot)"], chosen) for chosen in edges),
            ring=tuple(-average(waves["i(vtop)"], chosen) for chosen in edges),
            supply=tuple(-average(waves["i(vsupply)"], chosen) for chosen in edges),
            snapshot=[float((waves[f"v(p{k})"][-1] - waves["v(rbot)"][-1]) / span) for k in range(1, 8)],
        )

    def preset_run(self, control, vdd, period, name=None, saved="v(clk) i(vsupply)"):
        """Run the macro from preset rails for PRESET_SETTLE and two settled windows, and return its waves."""
        from countclock.model import initial_conditions

        name = name or self._name("settled")
        idle = self.rails(f"{name}_idle", control, vdd)
        center = float(idle["v(vmid)"][0])
        held = float(idle["v(rtop)"][0] - idle["v(rbot)"][0])

        # The load pulls d a few mV under its idle value, and the bench rails drop
        # 20 ohm times the ring current, so the upper block point starts 2 mV above
        # idle to keep the loaded d between the two.
        loads = self.blocks(f"{name}_blocks", held + 0.002, center, vdd, period)
        state = self.rails(f"{name}_loaded", control, vdd, loads)
        (self.folder / f"{name}.ic").write_text(initial_conditions(state, loads.snapshot))
        stop = PRESET_SETTLE + 2 * SETTLED_WINDOW
        simulate(self.folder, name, self.macro_deck(name, control, vdd, stop, f".include {name}.ic", saved))
        self.last = read_raw(self.folder / f"{name}.raw")
        return self.last

    def settled(self, control, vdd, period, guard="frequency"):
        """Settled frequency and duty at a control, None where the clock does not run full swing.

        A frequency, or with guard "duty" a duty, that still drifts raises SettleError.
        """
        try:
            waves = self.preset_run(control, vdd, period)
        except Stopped:
            return None
        time, clk = waves["time"], waves["v(clk)"]
        if full_swing(time, clk, vdd, start=time[-1] - 2 * SETTLED_WINDOW) is None:
            return None
        return settled(time, clk, vdd, f"the run at d = {control:.4f} V and {vdd} V", guard=guard)


def find_control(macro, target, vdd, starts=(0.8, 0.7), slope=None, tolerance=SEARCH_TOLERANCE, guard="frequency"):
    """Secant search on log settled frequency for the d that gives target; returns d and its reading.

    The search runs the controls in starts first. Given slope, the rise of ln f per volt, a
    lone running point is followed by a step along it, so that a search that starts near its
    target needs two runs. Each run is read under guard, as in Macro.settled.
    """
    points = []

    def measure(d):
        # the block runs take their period from the nearest running point
        running = [point for point in points if point[1] > 0]
        nearest = min(running, key=lambda point: abs(point[0] - d))[1] if running else target
        reading = macro.settled(d, vdd, 1.0 / nearest, guard)
        points.append((d, reading["frequency"] if reading else 0.0, reading))

    for d in starts:
        measure(d)
    for _ in range(SEARCH_STEPS):
        d1, f1, reading = points[-1]
        if f1 > 0 and abs(f1 / target - 1) < tolerance:
            return d1, reading
        running = [point for point in points if point[1] > 0]
        if len(running) < (1 if f1 <= 0 or slope else 2):
            raise PostError(f"the clock does not run at d = {' or '.join(f'{d:g}' for d in starts)} V")
        if f1 <= 0:
            # the clock stopped: halve the way back to the lowest running point
            d_next = (d1 + min(point[0] for point in running)) / 2
        elif len(running) == 1:
            d_next = d1 + (math.log(target) - math.log(f1)) / slope
        else:
            (d0, f0, _), (d1, f1, _) = running[-2:]
            if f0 == f1 or d0 == d1:
                raise PostError(f"frequency does not move between d = {d0} and {d1} V")
            secant = (math.log(f1) - math.log(f0)) / (d1 - d0)
            d_next = d1 + (math.log(target) - math.log(f1)) / secant
        measure(min(max(d_next, 0.05), 0.8))
    d1, f1, reading = points[-1]
    if f1 > 0 and abs(f1 / target - 1) < tolerance:
        return d1, reading
    raise PostError(f"no d within {SEARCH_STEPS} steps gives {target / 1e9} GHz; last d = {d1:.4f} V, {f1 / 1e9:.4f} GHz")


def _record(figures, tag, reading):
    figures[f"f_{tag}_ghz"] = reading["frequency"] / 1e9
    figures[f"duty_{tag}_pct"] = reading["duty"]
    figures[f"drift_{tag}_pct"] = reading["drift_pct"]


def supply(macro, figures):
    # the search ends on a run at the corner's own supply, which is kept
    d, at_corner = find_control(macro, 0.75e9, macro.vdd)
    figures["d_v"] = d
    readings = []
    for vdd in SUPPLIES:
        tag = f"{vdd:.2f}".replace(".", "p")
        if abs(vdd - macro.vdd) < 1e-9:
            reading = at_corner
        else:
            try:
                reading = macro.settled(d, vdd, 1.0 / at_corner["frequency"])
            except SettleError as error:
                _record(figures, tag, error.reading)
                raise
        _record(figures, tag, reading)
        readings.append(reading)
    measured = [reading["frequency"] for reading in readings]
    figures["duty_min_pct"] = min(reading["duty"] for reading in readings)
    figures["duty_max_pct"] = max(reading["duty"] for reading in readings)
    figures["drift_pct"] = max(reading["drift_pct"] for reading in readings)
    figures["shift_pct"] = 100 * (max(measured) - min(measured)) / at_corner["frequency"]


def power(macro, figures):
    # the search runs with the test output off, so its last run is the power run
    d, reading = find_control(macro, 1.0e9, macro.vdd)
    waves = macro.last
    time, clk, current = waves["time"], waves["v(clk)"], waves["i(vsupply)"]
    rises, _ = crossings(time, clk, macro.vdd / 2, 0.4 * macro.vdd, time[-1] - SETTLED_WINDOW)
    if len(rises) < 5:
        raise PostError("the clock does not run in the power run")
    keep = (time >= rises[0]) & (time <= rises[-1])
    average = np.trapezoid(current[keep], time[keep]) / (rises[-1] - rises[0])
    figures.update(
        {
            "d_v": d,
            "f_ghz": (len(rises) - 1) / (rises[-1] - rises[0]) / 1e9,
            "drift_pct": reading["drift_pct"],
            "total_mw": -1e3 * average * macro.vdd,
        }
    )


def duty(macro, figures):
    # start-up from EN low, with the control at the top of the range
    name = "duty_start"
    simulate(macro.folder, name, macro.macro_deck(name, post.SPAN_TOP, macro.vdd, DUTY_START, ".param enstart = 0", "v(clk)"))

    # the two settings from preset rails; the post reads them and holds the duty still
    for setting, control, period in DUTY_SETTINGS:
        macro.preset_run(control, macro.vdd, period, f"duty_{setting}", "v(clk)")
    figures.update(post.duty(macro.folder, macro.vdd))


def duty_band(macro, figures):
    # each end read settled, its duty held still as in the duty bench
    duties = []
    for end, target, guess in BAND_ENDS:
        d, reading = find_control(macro, target, macro.vdd, (guess,), BAND_SLOPE, BAND_TOLERANCE, guard="duty")
        figures[f"d_{end}_v"] = d
        _record(figures, end, reading)
        duties.append(reading["duty"])
    figures["duty_min_pct"] = min(duties)
    figures["duty_max_pct"] = max(duties)


BENCHES = {"supply": supply, "power": power, "duty": duty, "duty_band": duty_band}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m countclock.bench {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    figures = {}
    failure = None
    try:
        BENCHES[argv[0]](Macro(), figures)
    except (PostError, RawFileError, MeasureError, subprocess.TimeoutExpired, OSError) as error:
        failure = error
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if failure is not None:
        print(f"error: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
