"""Command benches that search the control: supply rejection and power.

Run by signoff as `python3 -m countclock.bench {supply,power}` from the project
root. Each run writes its own deck into $SIGNOFF_DIR around the corner's
$SIGNOFF_HEADER and the cells in $SIGNOFF_NETLIST, and reads back the raw file.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from countclock.measure import MeasureError, crossings
from countclock.post import SETTLED_START, WINDOW_START, PostError, full_swing
from countclock.rawfile import RawFileError, read_raw

STOP = 60e-9
SEARCH_STEPS = 8
SEARCH_TOLERANCE = 0.002
SUPPLIES = (1.08, 1.20, 1.32)

# The rails take 100 to 150 ns to settle after an operating-point start, and the
# clock reads up to 9 % high at 40 ns (wake bench's settled run, ss_cold). The
# search runs short, and every figure comes from a settled run read from 160 ns.
SETTLED_STOP = 200e-9
SETTLED_STEPS = 3
SETTLED_TOLERANCE = 0.005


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


class Macro:
    """The whole macro in the shared fixture, at one corner."""

    def __init__(self):
        self.folder, self.header, self.netlist, self.vdd = signoff_environment()
        self.root = Path.cwd()
        self.runs = 0
        write_spiceinit(self.folder, self.root)

    def run(self, d, vdd, stop=STOP):
        """Simulate the running macro up to stop and return its waves."""
        self.runs += 1
        name = f"run{self.runs}"
        deck = f"""* {name}: d = {d:.5f} V at {vdd} V
.include {self.header}
.include {self.netlist}
.include circuits/countclock.spice
.include benches/macro.spice
.param vdd = {vdd}
.param d = {d:.6f}
.param testlevel = 0
.option method=trap reltol=1e-4 rshunt=1e10
.control
set num_threads=1
tran 20p {stop * 1e9:g}n
write {name}.raw v(clk) i(vsupply)
.endc
.end
"""
        simulate(self.folder, name, deck)
        return read_raw(self.folder / f"{name}.raw")

    def frequency(self, d, vdd, settled=False):
        """Counter-clock frequency at d, 0 where it does not run full swing; keeps the waves and duty."""
        stop, start = (SETTLED_STOP, SETTLED_START) if settled else (STOP, WINDOW_START)
        self.last = self.run(d, vdd, stop)
        self.start = start
        running = full_swing(self.last["time"], self.last["v(clk)"], vdd, start=start)
        self.duty = running[1] if running else None
        return running[0] if running else 0.0


def find_control(macro, target, vdd):
    """Secant search on log frequency for the d that gives target, bounded by SEARCH_STEPS."""
    points = []
    for d in (0.8, 0.7):
        points.append((d, macro.frequency(d, vdd)))
    for _ in range(SEARCH_STEPS):
        (d0, f0), (d1, f1) = points[-2], points[-1]
        if f1 > 0 and abs(f1 / target - 1) < SEARCH_TOLERANCE:
            return settle_control(macro, target, vdd, d1, _slope(points))
        if f0 <= 0 or f1 <= 0:
            # the clock stopped: step back up towards the last running point
            running = [point for point in points if point[1] > 0]
            if not running:
                raise PostError("the clock does not run at d = 0.7 or 0.8 V")
            d_next = (max(running)[0] + min(d0, d1)) / 2 if f1 <= 0 else d1 + 0.05
        elif f0 == f1:
            raise PostError(f"frequency does not move between d = {d0} and {d1} V")
        else:
            slope = (math.log(f1) - math.log(f0)) / (d1 - d0)
            d_next = d1 + (math.log(target) - math.log(f1)) / slope
        d_next = min(max(d_next, 0.05), 0.8)
        points.append((d_next, macro.frequency(d_next, vdd)))
    d1, f1 = points[-1]
    if f1 > 0 and abs(f1 / target - 1) < SEARCH_TOLERANCE:
        return settle_control(macro, target, vdd, d1, _slope(points))
    raise PostError(f"no d within {SEARCH_STEPS} steps gives {target / 1e9} GHz; last {points[-1]}")


def _slope(points):
    """d ln f / dd from the last two running points of the search."""
    running = [point for point in points if point[1] > 0]
    (d0, f0), (d1, f1) = running[-2], running[-1]
    if d0 == d1 or f0 == f1:
        raise PostError(f"no slope between the search points {running[-2]} and {running[-1]}")
    return (math.log(f1) - math.log(f0)) / (d1 - d0)


def settle_control(macro, target, vdd, d, slope):
    """Correct d with settled runs until the settled frequency is within SETTLED_TOLERANCE."""
    for _ in range(SETTLED_STEPS):
        f = macro.frequency(d, vdd, settled=True)
        if f <= 0:
            raise PostError(f"the clock does not run settled at d = {d:.4f} V")
        if abs(f / target - 1) < SETTLED_TOLERANCE:
            return d, f
        d = min(max(d + (math.log(target) - math.log(f)) / slope, 0.05), 0.8)
    raise PostError(f"no settled run within {SETTLED_STEPS} steps gives {target / 1e9} GHz; last d = {d:.4f} V, {f / 1e9:.4f} GHz")


def supply(macro):
    # the search ends on a settled run at the corner's own supply, which is kept
    d, at_corner = find_control(macro, 0.75e9, macro.vdd)
    corner_duty = macro.duty
    figures = {"d_v": d}
    measured = []
    duties = []
    for vdd in SUPPLIES:
        if abs(vdd - macro.vdd) < 1e-9:
            f, duty = at_corner, corner_duty
        else:
            f = macro.frequency(d, vdd, settled=True)
            duty = macro.duty
        if f <= 0:
            raise PostError(f"the clock does not run at {vdd} V")
        tag = f"{vdd:.2f}".replace(".", "p")
        figures[f"f_{tag}_ghz"] = f / 1e9
        figures[f"duty_{tag}_pct"] = duty
        measured.append(f)
        duties.append(duty)
    figures["duty_min_pct"] = min(duties)
    figures["duty_max_pct"] = max(duties)
    figures["shift_pct"] = 100 * (max(measured) - min(measured)) / at_corner
    return figures


def power(macro):
    # the search runs with the test output off, so its last settled run is the power run
    d, _ = find_control(macro, 1.0e9, macro.vdd)
    waves = macro.last
    time, clk, current = waves["time"], waves["v(clk)"], waves["i(vsupply)"]
    rises, _ = crossings(time, clk, macro.vdd / 2, 0.4 * macro.vdd, macro.start)
    if len(rises) < 5:
        raise PostError("the clock does not run in the power run")
    keep = (time >= rises[0]) & (time <= rises[-1])
    average = np.trapezoid(current[keep], time[keep]) / (rises[-1] - rises[0])
    return {"d_v": d, "f_ghz": (len(rises) - 1) / (rises[-1] - rises[0]) / 1e9, "total_mw": -1e3 * average * macro.vdd}


BENCHES = {"supply": supply, "power": power}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m countclock.bench {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]](Macro())
    except (PostError, RawFileError, MeasureError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
