"""Generates the datasheet's curves (doc/*.png) from a whole sign-off run's folder.

Usage: python3 doc/plot_results.py [RUN], RUN defaulting to build/signoff/islcountclock.
Every value comes from that run's spec/values.csv, its benches' logs and raw files;
a missing file stops the script.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from countclock.measure import cycle_frequencies  # noqa: E402
from countclock.rawfile import read_raw  # noqa: E402

CORNERS = {"tt": 1.2, "ss_cold": 1.08, "ss_hot": 1.08, "ff_hot": 1.32}
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ss_hot": "tab:orange", "ff_hot": "tab:red"}
SOURCE = "whole sign-off run, ring, restorer and first divider extracted, drivers schematic"
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+|nan|inf)$")


def figures(path):
    """name = value lines of a bench's log or post log."""
    if not path.is_file():
        raise SystemExit(f"missing {path}")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def save(figure, name, caption):
    figure.text(0.01, 0.01, caption, fontsize=6, color="0.3")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(ROOT / "doc" / name, dpi=90)
    plt.close(figure)
    print(f"wrote doc/{name}")


def frequency_against_d(run):
    figure, axes = plt.subplots(figsize=(6, 4.2))
    for corner in CORNERS:
        span = figures(run / "spec/span" / corner / "post.log")
        points = sorted((float(name[3:7].replace("p", ".")), value) for name, value in span.items() if re.fullmatch(r"f_d\dp\d\d_ghz", name))
        if points:
            d, f = zip(*points)
            axes.plot(d, f, ":", color=COLOURS[corner], alpha=0.5)
        model = figures(run / "spec/model" / corner / "command.log")
        for prefix, style, label in (("f_macro", "o-", "transistors"), ("f_model", "x--", "model")):
            points = sorted(
                (float(name[len(prefix) + 2 : len(prefix) + 6].replace("p", ".")), value)
                for name, value in model.items()
                if re.fullmatch(prefix + r"_d\dp\d\d_ghz", name)
            )
            if points:
                d, f = zip(*points)
                axes.plot(d, f, style, color=COLOURS[corner], label=f"{corner} {label}")
    axes.axhspan(0.5, 1.0, color="0.9", zorder=0)
    axes.set_xlabel("control d = 2 (VCTRL - VMID) (V)")
    axes.set_ylabel("counter clock (GHz)")
    axes.set_yscale("log")
    axes.legend(fontsize=7, ncol=2)
    save(figure, "frequency_against_d.png", f"{SOURCE};\nmodel bench (settled transistors and model), dotted: span bench steps read from 40 ns; shaded: 0.5 to 1.0 GHz")


def duty_samples(run):
    figure, axes = plt.subplots(figsize=(6, 3.5))
    samples = sorted((run / "spec/duty").glob("ss_cold_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not samples:
        raise SystemExit(f"no duty samples in {run / 'spec/duty'}")
    for setting, marker in (("span", "o"), ("low", "s")):
        numbers, values = [], []
        for folder in samples:
            value = figures(folder / "post.log").get(f"duty_{setting}_pct")
            if value is not None:
                numbers.append(int(folder.name.rsplit("_", 1)[1]))
                values.append(value)
        axes.plot(numbers, values, marker, label={"span": "top of span (d = 0.73 V)", "low": "low setting (d = 0.62 V)"}[setting])
    for limit in (45, 55):
        axes.axhline(limit, color="tab:red", linewidth=0.8)
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("CLK duty cycle (%)")
    axes.legend(fontsize=7)
    save(figure, "duty_samples.png", f"{SOURCE};\nduty bench, 20 fixed-seed samples, ss_cold, 1.08 V; a missing point gave no value")


def wake(run):
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for corner, vdd in CORNERS.items():
        folder = run / "spec/wake" / corner
        reference = figures(folder / "post.log").get("f_final_mhz")
        waves = read_raw(folder / "wake_second.raw")
        starts, each = cycle_frequencies(waves["time"], waves["v(tout)"], vdd / 2, 0.4 * vdd)
        after = starts - 110e-9
        keep = after > 0
        if reference:
            axes.plot(1e9 * after[keep], 100 * (each[keep] / (1e6 * reference) - 1), ".-", color=COLOURS[corner], label=corner)
    axes.axhspan(-1, 1, color="0.9", zorder=0)
    axes.axvline(300, color="0.5", linewidth=0.8)
    axes.set_ylim(-10, 5)
    axes.set_xlabel("time after enable (ns)")
    axes.set_ylabel("CLK/8 cycle against settled (%)")
    axes.legend(fontsize=7)
    save(figure, "wake.png", f"{SOURCE};\nwake bench, enable after a 100 ns disable, d = 0.7 V")


def loops(run, step=7):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner in CORNERS:
        waves = read_raw(run / "spec/stability" / corner / f"stability_{step}.raw")
        frequency = np.real(waves["frequency"])
        for loop, style in (("top", "-"), ("bot", "--")):
            label = f"{corner} {'top' if loop == 'top' else 'bottom'}"
            gain.semilogx(frequency, np.real(waves[f"mag{loop}"]), style, color=COLOURS[corner], label=label)
            phase.semilogx(frequency, np.real(waves[f"ph{loop}"]), style, color=COLOURS[corner])
    gain.axhline(0, color="0.5", linewidth=0.8)
    phase.axhline(55, color="tab:red", linewidth=0.8)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase margin at f (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_ylim(0, 180)
    gain.legend(fontsize=6, ncol=2)
    save(figure, "driver_loops.png", f"{SOURCE};\nstability bench, loop broken at each OTA input, d = 0.{step} V, ring sink; the bottom break drops the pair gate from DIV")


def main(argv):
    run = Path(argv[1]) if len(argv) > 1 else ROOT / "build/signoff/islcountclock"
    frequency_against_d(run)
    duty_samples(run)
    wake(run)
    loops(run)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
