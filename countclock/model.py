"""Model bench: the real-number model fitted to the drawn core and held against the whole macro."""

import os
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import least_squares

from countclock.bench import BLOCKS, signoff_environment, simulate, write_spiceinit
from countclock.measure import MeasureError, crossings
from countclock.post import SPAN_STEP, SPAN_TOP, PostError, clock_rises_between, full_swing
from countclock.rawfile import RawFileError, read_raw

TEST_SETTINGS = (0.62, 0.73)
SPAN_LIMIT = 0.5e9
LOWEST_STEP = 0.2
COUNT_WINDOW = 1e-6

# Both fits weight the test settings ten times, because the self-test counts
# there (one count is 0.28 % at ff_hot, d = 0.73 V) and the rest of the span
# only needs 3 %.
TEST_WEIGHT = 10.0

# The span deck reads its steps 40 ns after an operating-point start, 5 to 13 %
# above the settled clock, so it can step once more below a bottom that reads
# within 15 % under SPAN_LIMIT here. That step is compared too.
SPAN_READ_HIGH = 1.15

# ring law, as in model/countclock_model.sv
STAGES = 7
NODE_CAPACITANCE = 5.0e-15
BOLTZMANN_OVER_Q = 8.617333e-5
RING_START = {"ispec": 4.87e-6, "vt": 0.4219, "slope": 1.362, "theta": 0.0026}

# Trapezoidal steps of a hundredth of a ring period read the clock about 0.03 %
# slow, alike in the block and macro runs. At 20 ps it reads 0.4 % slow near 2.2 GHz.
STEPS_PER_PERIOD = 100
LONGEST_STEP = 10e-12

# block runs: ring, restorer and divider on bench rails, kicked at t = 0
RAIL_RESISTANCE = 10.0
BLOCK_SETTLE = 2e-9
BLOCK_WARMUP = 4
BLOCK_CYCLES = 12
# The top step runs at the fastest corner's time step and long enough for the slowest corner.
FIRST_PERIOD = 0.45e-9
FIRST_STEP = 2.5e-12

# VMID sources: the bench's, and a stiff one as a tester's supply gives
BENCH_SOURCE = 1000.0
STIFF_SOURCE = 10.0

# Whole-macro runs start with the supply, rails and drivers where the driver
# run holds them while it carries the ring's and restorer's currents, and the
# ring nodes on a snapshot of the running block. Left to its operating point the
# macro starts without the ring's current and settles over 200 ns; started this
# way it reads within 0.03 % of a 300 ns run from MACRO_SETTLE on. VDD is held
# too, because 50 uV on it moved d by 0.1 mV for tens of ns.
MACRO_SETTLE = 5e-9
MACRO_WINDOW = 10e-9
MACRO_CYCLES = 16
TEST_CYCLES = 24

SOURCE = Path("model/countclock_model.sv")
SELFTEST = Path("rtl/selftest.sv")
MODEL_PARAMETERS = ("DRIVER_GAIN", "DRIVER_OFFSET", "VMID_LOAD", "VMID_SOURCE_RESISTANCE", "RING_ISPEC", "RING_VT", "RING_SLOPE", "RING_THETA", "TEMP_C", "D_STOP")


class FitError(RuntimeError):
    pass


def _tag(d):
    return f"d{d:.2f}".replace(".", "p")


# model equations


def ring_frequency(d, ispec, vt, slope, theta, temp_c):
    d = np.asarray(d, dtype=float)
    thermal_voltage = BOLTZMANN_OVER_Q * (temp_c + 273.15)
    x = np.logaddexp(0.0, (d - vt) / (2.0 * slope * thermal_voltage))
    return ispec * x * x / (1.0 + theta * x) / (2.0 * STAGES * NODE_CAPACITANCE * d)


def _weights(weights, size):
    weights = np.ones(size) if weights is None else np.asarray(weights, dtype=float)
    if weights.shape != (size,) or not np.all(np.isfinite(weights)) or np.any(weights <= 0):
        raise FitError("fit weights must be positive, one for each point")
    return weights


def fit_ring(d, f, temp_c, weights=None, start=RING_START):
    """Weighted least-squares fit of the ring law to (d, f) in log frequency; returns the parameters and the worst residual in %."""
    d = np.asarray(d, dtype=float)
    f = np.asarray(f, dtype=float)
    if d.shape != f.shape or d.ndim != 1 or d.size < 5:
        raise FitError(f"the ring fit needs at least five (d, f) pairs, got {d.size}")
    if not (np.all(np.isfinite(d)) and np.all(np.isfinite(f))) or np.any(d <= 0) or np.any(f <= 0):
        raise FitError("the ring fit got a missing, zero or negative point")
    weights = _weights(weights, d.size)

    def residuals(p):
        return weights * (np.log(ring_frequency(d, np.exp(p[0]), p[1], p[2], p[3], temp_c)) - np.log(f))

    guess = [np.log(start["ispec"]), start["vt"], start["slope"], start["theta"]]
    result = least_squares(residuals, guess, bounds=([-40, -0.5, 0.3, 0.0], [0.0, 1.0, 10.0, 10.0]), x_scale="jac", xtol=1e-12, ftol=1e-12)
    if not result.success or not np.all(np.isfinite(result.x)):
        raise FitError(f"the ring fit does not converge: {result.message}")
    params = {"ispec": float(np.exp(result.x[0])), "vt": float(result.x[1]), "slope": float(result.x[2]), "theta": float(result.x[3])}
    fitted = ring_frequency(d, temp_c=temp_c, **params)
    return params, worst_relative_error(fitted, f)


def fit_driver(control, d, weights=None):
    """Weighted straight-line fit d = gain * control + offset; returns gain, offset and the worst residual in V."""
    control = np.asarray(control, dtype=float)
    d = np.asarray(d, dtype=float)
    if control.shape != d.shape or control.ndim != 1 or control.size < 3:
        raise FitError(f"the driver fit needs at least three (control, d) pairs, got {control.size}")
    if not (np.all(np.isfinite(control)) and np.all(np.isfinite(d))):
        raise FitError("the driver fit got a missing point")
    weights = _weights(weights, control.size)
    result = least_squares(lambda p: weights * (p[0] * control + p[1] - d), [1.0, 0.0], xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise FitError(f"the driver fit does not converge: {result.message}")
    gain, offset = (float(value) for value in result.x)
    return gain, offset, float(np.max(np.abs(gain * control + offset - d)))


def vmid_load(source, pins, resistance):
    """Resistance that the macro presents at VMID, from the pin voltages under a source of known resistance."""
    pins = np.asarray(pins, dtype=float)
    if pins.ndim != 1 or pins.size == 0 or not np.all(np.isfinite(pins)):
        raise FitError("the VMID load needs at least one pin voltage")
    if resistance <= 0 or np.any(pins <= 0) or np.any(pins >= source):
        raise FitError(f"VMID at the pin must lie between 0 and the source's {source} V behind a positive resistance")
    return float(np.mean(pins * resistance / (source - pins)))


def worst_relative_error(values, references):
    """Largest |value / reference - 1| in %, over pairs of one length."""
    values = np.asarray(values, dtype=float)
    references = np.asarray(references, dtype=float)
    if values.shape != references.shape or values.ndim != 1 or values.size == 0:
        raise FitError("worst error needs two lists of one length, not empty")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(references))) or np.any(references <= 0):
        raise FitError("worst error got a missing or non-positive reference")
    return float(100 * np.max(np.abs(values / references - 1)))


# simulations


@dataclass
class BlockPoint:
    nominal: float
    d: float
    frequency: float
    running: bool
    ring_current: float
    supply_current: float
    snapshot: list = field(default_factory=list)


class Corner:
    def __init__(self):
        self.folder, self.header, self.netlist, self.vdd = signoff_environment()
        try:
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.vmid = float(os.environ.get("SIGNOFF_VMID", "0.54"))
        except (KeyError, ValueError) as error:
            raise PostError(f"signoff environment incomplete: {error}") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise PostError(f"{path} is missing")
        self.root = Path.cwd()
        self.runs = []
        write_spiceinit(self.folder, self.root)

    def simulate(self, name, deck):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            simulate(self.folder, name, deck)
        finally:
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            self.runs.append((name, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime))

    def head(self, title):
        return f"* {title}\n.include {self.header}\n.include {self.netlist}\n.param vdd = {self.vdd}\n"


def _step(period):
    return min(LONGEST_STEP, period / STEPS_PER_PERIOD)


def _average(time, value, begin, end):
    keep = (time >= begin) & (time <= end)
    if keep.sum() < 2:
        raise PostError("no samples to average between the first and last clock edge")
    return float(np.trapezoid(value[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def block_run(corner, name, nominal, center, period, command=None, step=None):
    """Ring, restorer and divider on bench rails at d = nominal, read over BLOCK_CYCLES periods after BLOCK_WARMUP."""
    command = nominal if command is None else command
    step = step or _step(period)
    for _ in range(2):
        stop = max(BLOCK_SETTLE, BLOCK_WARMUP * period) + BLOCK_CYCLES * period
        deck = corner.head(f"{name}: ring, restorer and divider at d = {nominal:.4f} V") + f"""
.param d = {command:.6f}
.param center = {center:.6f}

* supply and rails from the bench
vsupply vddpin 0 {{vdd}}
rsupply vddpin vdd 0.5
ven en 0 {{vdd}}
vtop top 0 {{center + d/2}}
vbot bot 0 {{center - d/2}}
vmid mid 0 {{center}}
rtop top rtop {RAIL_RESISTANCE}
rbot bot rbot {RAIL_RESISTANCE}
rmid mid vmid {RAIL_RESISTANCE}
ctop rtop 0 2p
cbot rbot 0 2p
crail rtop rbot 0.5p

{BLOCKS}
* one odd node kicks the ring
.ic v(p1)={{center + d/2}} v(p2)={{center - d/2}} v(p3)={{center + d/2}} v(p4)={{center - d/2}}

.control
set num_threads=1
save v(clk) v(rtop) v(rbot) i(vtop) i(vsupply) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7)
tran {step * 1e12:.4g}p {stop * 1e9:.6g}n uic
write {name}.raw
.endc
.end
"""
        corner.simulate(name, deck)
        waves = read_raw(corner.folder / f"{name}.raw")
        time = waves["time"]

        # the ring's own period from tap P1 over the second half, which also sets the warm-up
        middle = (waves["v(rtop)"] + waves["v(rbot)"]) / 2
        taps, _ = crossings(time, waves["v(p1)"] - middle, 0.0, 0.1 * command, time[-1] / 2)
        if len(taps) < 3:
            raise PostError(f"{name}: the ring does not oscillate at d = {nominal:.3f} V")
        period = (taps[-1] - taps[0]) / (len(taps) - 1)
        start = max(BLOCK_SETTLE, BLOCK_WARMUP * period)
        if time[-1] - start >= BLOCK_CYCLES / 2 * period:
            break
        step = _step(period)
    else:
        raise PostError(f"{name}: fewer than {BLOCK_CYCLES // 2} ring periods after the warm-up twice")

    # averages over whole periods of the clock, or of the ring where the clock fails
    running = full_swing(time, waves["v(clk)"], corner.vdd, start=start)
    if running:
        edges, _ = crossings(time, waves["v(clk)"], corner.vdd / 2, 0.4 * corner.vdd, start)
    else:
        edges, _ = crossings(time, waves["v(p1)"] - middle, 0.0, 0.1 * command, start)
    begin, end = edges[0], edges[-1]
    span = waves["v(rtop)"][-1] - waves["v(rbot)"][-1]
    return BlockPoint(
        nominal=nominal,
        d=_average(time, waves["v(rtop)"] - waves["v(rbot)"], begin, end),
        frequency=running[0] if running else (len(edges) - 1) / (end - begin),
        running=running is not None,
        ring_current=-_average(time, waves["i(vtop)"], begin, end),
        supply_current=-_average(time, waves["i(vsupply)"], begin, end),
        snapshot=[float((waves[f"v(p{k})"][-1] - waves["v(rbot)"][-1]) / span) for k in range(1, 8)],
    )


def descend(corner, center):
    """Block steps down from the top of the control range in the span deck's steps.

    The drivers hold d 10 to 30 mV above the control, so the descent goes one step
    past the first under SPAN_LIMIT, or ends at the first to fail after one ran.
    """
    points = []
    period, previous, step = FIRST_PERIOD, None, FIRST_STEP
    nominal = SPAN_TOP
    while nominal >= LOWEST_STEP - 1e-9:
        point = block_run(corner, f"block_{_tag(nominal)}", nominal, center, period, step=step)
        step = None
        points.append(point)
        ran_before = any(earlier.running for earlier in points[:-1])
        slow_before = any(earlier.running and earlier.frequency < SPAN_LIMIT for earlier in points[:-1])
        if ran_before and (not point.running or slow_before):
            return points
        # predict the next period from the last two, which the window and step follow
        now = 1.0 / point.frequency
        ratio = now / previous if previous else 1.35
        previous, period = now, now * min(max(ratio, 1.1), 2.5)
        nominal = round(nominal - SPAN_STEP, 6)
    raise PostError(f"the descent reached d = {LOWEST_STEP} V without a full-swing clock and its end")


@dataclass
class Step:
    control: float
    frequency: float
    running: bool


def span_steps(points, held):
    """The span deck's control steps, read off the block runs at the rail differences the drivers hold."""
    ordered = sorted(points, key=lambda point: point.d)
    d = np.array([point.d for point in ordered])
    log_frequency = PchipInterpolator(d, [np.log(point.frequency) for point in ordered])
    steps = []
    for control, target in sorted(held.items(), reverse=True):
        above = next((point for point in ordered if point.d >= target), ordered[-1])
        below = next((point for point in reversed(ordered) if point.d <= target), ordered[0])
        running = above.running and below.running
        steps.append(Step(control, float(np.exp(log_frequency(target))), running))
    return steps


def span_bottom(steps):
    """Lowest full-swing step of the span rule: the span deck stops after the first step under SPAN_LIMIT."""
    bottom = None
    for step in steps:
        if not step.running:
            if bottom is not None:
                break
            continue
        bottom = step
        if step.frequency < SPAN_LIMIT:
            break
    if bottom is None:
        raise PostError("no step of the descent runs full swing")
    return bottom


def _table(points, attribute):
    """Smooth table of a block quantity against d for a B source, zero at d = 0 and straight beyond the runs."""
    ordered = sorted(points, key=lambda point: point.d)
    d = np.array([point.d for point in ordered])
    value = np.array([getattr(point, attribute) for point in ordered])
    keep = np.concatenate(([True], np.diff(d) > 1e-5))
    d, value = d[keep], value[keep]
    curve = PchipInterpolator(d, value, extrapolate=True)
    grid = np.append(np.arange(d[0], d[-1] - 1e-6, 0.0025), d[-1])
    pairs = [(0.0, 0.0)] + [(x, float(max(curve(x), 0.0))) for x in grid]

    # Beyond the runs the table rises along the last measured step and never falls.
    # A cubic carried past the last run can turn down, and a load that falls with d
    # gave the drivers a second operating point near d = 1 V at ss_cold.
    slope = max((value[-1] - value[-2]) / (d[-1] - d[-2]), 0.0) if len(d) > 1 else 0.0
    pairs.append((2.0, pairs[-1][1] + slope * (2.0 - pairs[-1][0])))
    return curve, ", ".join(f"{x:.5f}, {y:.6e}" for x, y in pairs)


def drive(corner, name, controls, points=None, source=BENCH_SOURCE):
    """Operating points of the bias and both drivers against the control, drawing the blocks' currents if given."""
    loads = ""
    if points:
        _, ring_table = _table(points, "ring_current")
        _, supply_table = _table(points, "supply_current")
        loads = f"""
* the blocks' average currents against d, from their own runs
bring rtop rbot i = pwl(v(rtop) - v(rbot), {ring_table})
bload vdd 0 i = pwl(v(rtop) - v(rbot), {supply_table})
"""
    runs = "".join(f"alter vvctrl dc = {corner.vmid + control / 2:.6f}\nop\nwrite {name}_{index}.raw\n" for index, control in enumerate(controls))
    deck = corner.head(f"{name}: rail difference against the control") + f"""
.include circuits/countclock.spice

* supply and references through the bench's impedances
vsupply vddpin 0 {{vdd}}
rsupply vddpin vdd 0.5
vvmid vmidpin 0 {corner.vmid}
rvmid vmidpin vmid {source:g}
vvctrl vctrlpin 0 {corner.vmid}
rvctrl vctrlpin vctrl 1k
ven en 0 {{vdd}}

xrails vdd 0 en vmid vctrl rtop rbot rtop divbot divbot countclock_rails
{loads}
.control
set num_threads=1
{runs}.endc
.end
"""
    corner.simulate(name, deck)
    states = []
    for index, control in enumerate(controls):
        state = read_raw(corner.folder / f"{name}_{index}.raw")
        d = float(state["v(rtop)"][0] - state["v(rbot)"][0])
        if not np.isfinite(d) or abs(d - control) > 0.1:
            raise PostError(f"{name}: the drivers hold d = {d:.4f} V at a control of {control} V")
        states.append(state)
    return states


def initial_conditions(state, snapshot):
    """.ic lines that start the macro's rails, drivers and ring where the driver run and the block hold them."""
    lines = []
    for key, value in state.items():
        if not key.startswith("v("):
            continue
        node = key[2:-1]
        if "#" in node or node.endswith(".dt"):
            continue
        if node.startswith("xrails.") or node in ("rtop", "rbot", "divbot"):
            lines.append(f".ic v(xdut.{node})={float(value[0]):.9g}")
        elif node in ("vdd", "vmid", "vctrl"):
            lines.append(f".ic v({node})={float(value[0]):.9g}")
    top, bottom = float(state["v(rtop)"][0]), float(state["v(rbot)"][0])
    for index, share in enumerate(snapshot, start=1):
        lines.append(f".ic v(xdut.p{index})={bottom + share * (top - bottom):.6f}")
    return "\n".join(lines) + "\n"


def macro_run(corner, name, control, state, block, test_setting, period=None, source=BENCH_SOURCE):
    """Whole macro from preset rails and ring at a control; at a test setting also CLK/8 from TOUT."""
    period = period or 1.0 / block.frequency
    (corner.folder / f"{name}.ic").write_text(initial_conditions(state, block.snapshot))
    for _ in range(2):
        settle = max(MACRO_SETTLE, BLOCK_WARMUP * period)
        stop = settle + max(MACRO_WINDOW, (TEST_CYCLES if test_setting else MACRO_CYCLES) * period)
        deck = corner.head(f"{name}: whole macro at a control of d = {control:.2f} V, test output on") + f"""
.include circuits/countclock.spice
.include benches/macro.spice
.param d = {control:.6f}
.include {name}.ic

.control
set num_threads=1
alter rvmid = {source:g}
save v(clk) v(tout) v(xdut.rtop) v(xdut.rbot) i(vvmid)
tran {_step(period) * 1e12:.4g}p {stop * 1e9:.6g}n
write {name}.raw
.endc
.end
"""
        corner.simulate(name, deck)
        waves = read_raw(corner.folder / f"{name}.raw")
        time, clk = waves["time"], waves["v(clk)"]
        running = full_swing(time, clk, corner.vdd, start=settle)
        result = {
            "d": _average(time, waves["v(xdut.rtop)"] - waves["v(xdut.rbot)"], settle, time[-1]),
            "vmid_current": -_average(time, waves["i(vvmid)"], settle, time[-1]),
        }
        if running is None:
            return result
        result["frequency"] = running[0]
        if not test_setting:
            return result

        # A clock much slower than its block run leaves under two TOUT periods
        # in the window, so the run is repeated once at the clock's own period.
        level, band = corner.vdd / 2, 0.4 * corner.vdd
        divided, _ = crossings(time, waves["v(tout)"], level, band, settle)
        if len(divided) >= 3:
            break
        period = 1.0 / running[0]
    else:
        raise PostError(f"{name}: {len(divided)} TOUT rising edges in the window twice, three needed")

    clock, _ = crossings(time, clk, level, band)
    counted = clock_rises_between(clock, divided[0], divided[-1], 0.5 / running[0])
    if counted != 8 * (len(divided) - 1):
        raise PostError(f"{name}: {counted} CLK edges over {len(divided) - 1} TOUT periods")
    result["divided"] = (len(divided) - 1) / (divided[-1] - divided[0])
    return result


# Icarus runs of the model


def _icarus(corner, name, sources, parameters):
    top = name
    flags = [f"-P{top}.{key}={value!r}" for key, value in parameters.items()]
    binary = corner.folder / f"{name}.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-s", top, "-o", str(binary), *flags, *[str(source) for source in sources]],
        capture_output=True,
        text=True,
        timeout=300,
    )
    if compile_run.returncode != 0:
        raise PostError(f"iverilog failed for {name}: {compile_run.stdout}{compile_run.stderr}".strip())
    result = subprocess.run(["vvp", "-n", str(binary)], cwd=corner.folder, capture_output=True, text=True, timeout=300)
    (corner.folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        raise PostError(f"vvp failed for {name}, see {name}.log")
    return result.stdout


def _bench_header(name, extra=""):
    defaults = ",\n".join(f"    parameter real {key} = 0.0" for key in MODEL_PARAMETERS)
    connections = ", ".join(f".{key}({key})" for key in MODEL_PARAMETERS)
    return f"""`timescale 1ns / 1fs

module {name} #(
{defaults}{extra}
);
  logic en = 1'b0;
  logic test = 1'b1;
  real vmid = 0.54;
  real vctrl = 0.54;
  logic clk, clk8, tout;

  countclock_model #({connections}) model (.en, .test, .vmid, .vctrl, .clk, .clk8, .tout);
"""


MODEL_BENCH_BODY = """
  // rising edges of CLK over a fixed count, with a watchdog for a stopped clock
  task automatic measure(input real d);
    real first, last;
    begin
      vctrl = vmid + d / 2.0;
      first = 0.0;
      last = 0.0;
      fork : timed
        begin
          repeat (4) @(posedge clk);
          first = $realtime;
          repeat (1000) @(posedge clk);
          last = $realtime;
        end
        #(200000.0);
      join_any
      disable timed;
      if (last > first) $display("point %0.6f %0.12e", d, 1000.0e9 / (last - first));
      else $display("point %0.6f 0", d);
    end
  endtask

  initial begin
    vmid = VMID_LEVEL;
    #1 en = 1'b1;
SETTINGS    $display("done");
    $finish;
  end
endmodule
"""


def model_frequencies(corner, parameters, controls, prefix=""):
    name = f"{prefix}model_bench"
    settings = "".join(f"    measure({control:.6f});\n" for control in controls)
    body = MODEL_BENCH_BODY.replace("VMID_LEVEL", f"{corner.vmid}").replace("SETTINGS", settings)
    bench = corner.folder / f"{name}.sv"
    bench.write_text(_bench_header(name) + body)
    return parse_points(_icarus(corner, name, [bench, corner.root / SOURCE], parameters), controls)


def parse_points(output, controls):
    """Model frequencies from the model bench's `point d f` lines, in the order of controls."""
    found = {}
    for line in output.splitlines():
        fields = line.split()
        if fields and fields[0] == "point":
            try:
                setting, frequency = (float(field) for field in fields[1:])
            except ValueError:
                raise PostError(f"unreadable model bench line {line!r}") from None
            found[round(setting, 6)] = frequency
    missing = [control for control in controls if round(control, 6) not in found]
    if "done" not in output.split() or missing:
        raise PostError(f"the model bench did not finish or left out d = {missing}")
    return [found[round(control, 6)] for control in controls]


SELFTEST_BENCH_BODY = """
  logic refclk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic [8:0] limit_min = 9'd0;
  logic [8:0] limit_max = 9'd511;
  logic [8:0] count;
  logic done, pass, pass_all;

  selftest counter (.refclk, .rst_n, .start, .clk8, .limit_min, .limit_max, .count, .done, .pass, .pass_all);

  always #10 refclk = ~refclk;

  // START is raised on a falling REFCLK edge and held until DONE, as a tester does
  task automatic measure(input real d);
    logic finished;
    begin
      vctrl = vmid + d / 2.0;
      repeat (5) @(negedge refclk);
      start = 1'b1;
      finished = 1'b0;
      fork : timed
        begin
          @(posedge done);
          finished = 1'b1;
        end
        #(20000.0);
      join_any
      disable timed;
      @(negedge refclk);
      if (finished) $display("count %0.6f %0d", d, count);
      else $display("count %0.6f none", d);
      start = 1'b0;
      repeat (5) @(negedge refclk);
    end
  endtask

  initial begin
    vmid = VMID_LEVEL;
    vctrl = vmid + SETTING_LOW / 2.0;
    en = 1'b1;
    repeat (4) @(negedge refclk);
    rst_n = 1'b1;
    repeat (4) @(negedge refclk);
    measure(SETTING_LOW);
    measure(SETTING_HIGH);
    $display("done");
    $finish;
  end
endmodule
"""


def selftest_counts(corner, parameters, prefix=""):
    name = f"{prefix}selftest_bench"
    body = (
        SELFTEST_BENCH_BODY.replace("VMID_LEVEL", f"{corner.vmid}")
        .replace("SETTING_LOW", f"{TEST_SETTINGS[0]}")
        .replace("SETTING_HIGH", f"{TEST_SETTINGS[1]}")
    )
    bench = corner.folder / f"{name}.sv"
    bench.write_text(_bench_header(name) + body)
    return parse_counts(_icarus(corner, name, [bench, corner.root / SOURCE, corner.root / SELFTEST], parameters), TEST_SETTINGS)


def parse_counts(output, settings):
    """COUNT at each setting from the self-test bench's `count d n` lines."""
    counts = {}
    for line in output.splitlines():
        fields = line.split()
        if fields and fields[0] == "count":
            if len(fields) != 3:
                raise PostError(f"unreadable self-test bench line {line!r}")
            if fields[2] == "none":
                raise PostError(f"DONE did not rise for the self-test at d = {fields[1]} V")
            if not fields[2].isdigit():
                raise PostError(f"COUNT reads {fields[2]} at d = {fields[1]} V")
            counts[round(float(fields[1]), 6)] = int(fields[2])
    missing = [setting for setting in settings if round(setting, 6) not in counts]
    if "done" not in output.split() or missing:
        raise PostError(f"the self-test bench did not finish or left out d = {missing}")
    return [counts[round(setting, 6)] for setting in settings]


# the bench


def _held(controls, states):
    return {control: float(state["v(rtop)"][0] - state["v(rbot)"][0]) for control, state in zip(controls, states)}


def run(corner, figures, failures):
    # rails' middle as the macro holds it: the reference divider draws from VMID through 1 kohm
    idle = drive(corner, "drive_idle", [SPAN_TOP])
    center = float(idle[0]["v(vmid)"][0])

    # blocks down the span, and the drivers at each of its control steps
    points = descend(corner, center)
    lowest = min((point for point in points if point.running), key=lambda point: point.d)
    grid = [point.nominal for point in points]
    first = sorted({*grid, *TEST_SETTINGS}, reverse=True)
    held = _held(first, drive(corner, "drive_first", first, points))
    steps = span_steps(points, {control: held[control] for control in grid})
    bottom = span_bottom(steps)
    figures["d_bottom_v"] = bottom.control
    figures["f_bottom_ghz"] = bottom.frequency / 1e9

    below = []
    if bottom.frequency * SPAN_READ_HIGH > SPAN_LIMIT:
        next_step = [step for step in steps if abs(step.control - bottom.control + SPAN_STEP) < 1e-9]
        if not next_step:
            raise PostError(f"the block steps do not reach a control of d = {bottom.control - SPAN_STEP:.2f} V below the span's bottom")
        below = [step.control for step in next_step if step.running]
    compared = sorted({SPAN_TOP, bottom.control, *below, *TEST_SETTINGS}, reverse=True)
    controls = sorted({*[control for control in grid if control >= compared[-1] - 1e-9], *TEST_SETTINGS}, reverse=True)

    # blocks again at the rail differences of the compared controls
    current, _ = _table(points, "ring_current")
    ordered = sorted(points, key=lambda point: point.d)
    log_frequency = PchipInterpolator([point.d for point in ordered], [np.log(point.frequency) for point in ordered])
    at_control = {}
    for control in compared:
        target = held[control]
        command = target + 2 * RAIL_RESISTANCE * float(current(target))
        period = float(np.exp(-log_frequency(target)))
        at_control[control] = block_run(corner, f"block_at_{_tag(control)}", target, center, period, command)
    points_all = points + list(at_control.values())

    # Final driver run, with the currents read at the compared rail differences.
    # The drivers' law is fitted against the control at the VMID pin, so that the
    # bench's drop across its 1 kohm goes into VMID_LOAD and not into DRIVER_OFFSET.
    states = drive(corner, "drive", controls, points_all)
    held = _held(controls, states)
    pins = [float(state["v(vmid)"][0]) for state in states]
    at_pin = [control + 2 * (corner.vmid - pin) for control, pin in zip(controls, pins)]
    weights = [TEST_WEIGHT if control in TEST_SETTINGS else 1.0 for control in controls]
    gain, offset, driver_residual = fit_driver(at_pin, [held[control] for control in controls], weights)
    load = vmid_load(corner.vmid, pins, BENCH_SOURCE)

    # ring law over every full-swing block run in the span and the step below it
    usable = [point for point in points_all if point.running and point.d >= held[compared[-1]] - SPAN_STEP]
    tests = [at_control[setting] for setting in TEST_SETTINGS]
    weights = [TEST_WEIGHT if any(point is test for test in tests) else 1.0 for point in usable]
    ring, ring_residual = fit_ring([point.d for point in usable], [point.frequency for point in usable], corner.temp, weights)
    figures.update(
        {
            "driver_gain": gain,
            "driver_offset_v": offset,
            "driver_residual_mv": 1e3 * driver_residual,
            "vmid_load_kohm": load / 1e3,
            "ring_ispec_ua": 1e6 * ring["ispec"],
            "ring_vt_v": ring["vt"],
            "ring_slope": ring["slope"],
            "ring_theta": ring["theta"],
            "ring_residual_pct": ring_residual,
            "d_stop_v": lowest.d,
        }
    )
    parameters = {
        "DRIVER_GAIN": gain,
        "DRIVER_OFFSET": offset,
        "VMID_LOAD": load,
        "RING_ISPEC": ring["ispec"],
        "RING_VT": ring["vt"],
        "RING_SLOPE": ring["slope"],
        "RING_THETA": ring["theta"],
        "TEMP_C": corner.temp,
        "D_STOP": lowest.d,
    }
    (corner.folder / "model_parameters.txt").write_text("".join(f"{key} = {value!r}\n" for key, value in parameters.items()))

    # whole macro against the model, with VMID through the bench's 1 kohm and from a stiff source
    bench_states = {control: states[controls.index(control)] for control in compared}
    periods = {control: 1.0 / at_control[control].frequency for control in compared}
    bench = {**parameters, "VMID_SOURCE_RESISTANCE": BENCH_SOURCE}
    compare(corner, "", BENCH_SOURCE, bench, compared, below, bench_states, at_control, periods, figures, failures)

    stiff_states = dict(zip(compared, drive(corner, "drive_stiff", compared, points_all, source=STIFF_SOURCE)))
    stiff_held = _held(compared, stiff_states.values())
    periods = {control: float(np.exp(-log_frequency(stiff_held[control]))) for control in compared}
    stiff = {**parameters, "VMID_SOURCE_RESISTANCE": STIFF_SOURCE}
    compare(corner, "stiff_", STIFF_SOURCE, stiff, compared, below, stiff_states, at_control, periods, figures, failures)


def compare(corner, prefix, source, parameters, compared, below, states, blocks, periods, figures, failures):
    """Whole macro at the compared controls with VMID through source, against the model and the self-test counter on it."""
    found = []
    macro = {}
    for control in compared:
        tag = _tag(control)
        reading = macro_run(corner, f"{prefix}macro_{tag}", control, states[control], blocks[control], control in TEST_SETTINGS, periods[control], source)
        macro[control] = reading
        figures[f"{prefix}d_macro_{tag}_v"] = reading["d"]
        figures[f"{prefix}vmid_macro_{tag}_ua"] = 1e6 * reading["vmid_current"]
        if "frequency" not in reading:
            if control not in below:
                found.append(f"the whole macro does not swing CLK full rail at a control of d = {control:.2f} V (d = {reading['d']:.4f} V, VMID through {source:g} ohm)")
            continue
        figures[f"{prefix}f_macro_{tag}_ghz"] = reading["frequency"] / 1e9

    # model at the same controls
    model = dict(zip(compared, model_frequencies(corner, parameters, compared, prefix)))
    errors = []
    for control in compared:
        tag = _tag(control)
        figures[f"{prefix}f_model_{tag}_ghz"] = model[control] / 1e9
        if "frequency" in macro[control]:
            if model[control] <= 0:
                found.append(f"the model's clock stops at a control of d = {control:.2f} V (VMID through {source:g} ohm)")
                continue
            error = worst_relative_error([model[control]], [macro[control]["frequency"]])
            figures[f"{prefix}error_{tag}_pct"] = error
            errors.append(error)
    if not found:
        figures[f"{prefix}error_pct"] = max(errors)
    failures.extend(found)

    # self-test counter on the model against the macro's CLK/8
    expected = []
    for setting in TEST_SETTINGS:
        if "divided" not in macro[setting]:
            failures.append(f"no CLK/8 frequency from the whole macro at d = {setting} V (VMID through {source:g} ohm)")
            return
        expected.append(macro[setting]["divided"] * COUNT_WINDOW)
        figures[f"{prefix}expected_count_{_tag(setting)}"] = expected[-1]
    if not (corner.root / SELFTEST).is_file():
        failures.append(f"{SELFTEST} is missing, so the self-test counter cannot run on the model")
        return
    counts = selftest_counts(corner, parameters, prefix)
    for setting, count in zip(TEST_SETTINGS, counts):
        figures[f"{prefix}count_{_tag(setting)}"] = count
    figures[f"{prefix}count_error"] = max(abs(count - value) for count, value in zip(counts, expected))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m countclock.model", file=sys.stderr)
        return 2
    figures, failures = {}, []
    corner = None
    try:
        corner = Corner()
        run(corner, figures, failures)
    except (PostError, RawFileError, MeasureError, FitError, subprocess.TimeoutExpired, OSError) as error:
        failures.append(str(error))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if corner is not None:
        lines = [f"{name} {seconds:.1f}" for name, seconds in corner.runs]
        lines.append(f"total {sum(seconds for _, seconds in corner.runs):.1f}")
        (corner.folder / "cpu_seconds.txt").write_text("\n".join(lines) + "\n")
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
