"""Period-jitter estimate of the counter clock at the typical corner (make jitter).

ngspice has no periodic noise analysis and its devices are silent in transient,
so this is an estimate from .noise: the integrated noise of one ring stage held
at its switching point, divided by the node's slope from a transient of the ring,
and the noise of the rail difference turned into frequency noise.
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

from countclock.bench import simulate
from countclock.measure import crossings
from countclock.rawfile import read_raw

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build/runs/jitter"
MODELS = """.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
"""
VDD = 1.2
VMID = 0.54
STAGES = 7
RAMP = 1e-6
SETTINGS = (0.62, 0.73)
WIRE_LOAD = "3f"

# Ring's average current against d at tt (uA), from the rails_dc bench's table.
RING_CURRENT_UA = ((0.3, 0.080), (0.4, 1.45), (0.5, 13.9), (0.6, 63.0), (0.65, 107), (0.7, 166), (0.75, 240), (0.8, 328))


def ngspice(name, deck):
    simulate(FOLDER, name, deck)
    return (FOLDER / f"{name}.log").read_text()


def stage_devices():
    # stage 1 of the ring, with both gates moved onto its own output
    text = (ROOT / "circuits/ring.spice").read_text()
    lines = [line for line in text.splitlines() if re.match(r"xm[np]1[ab] ", line)]
    if len(lines) != 4:
        raise RuntimeError("circuits/ring.spice: stage 1 devices not found")
    return "\n".join(re.sub(r"^(\S+) P1 P[57] ", r"\1 P1 G ", line) for line in lines)


def tap_load():
    # the restorer's input and limiter on tap P1, as gate load on the stage's node
    text = (ROOT / "circuits/restorer.spice").read_text()
    widths = {}
    for name in ("xmna", "xlima"):
        match = re.search(rf"^{name} .* w=([0-9.]+)u", text, re.M)
        if not match:
            raise RuntimeError(f"circuits/restorer.spice: {name} not found")
        widths[name] = float(match.group(1))
    n, p = widths["xmna"], widths["xlima"]
    return (f"xtapn VSS P1 VSS VSS sg13_lv_nmos w={n}u l=0.13u ng=1 as={0.34 * n:.4g}p ad={0.34 * n:.4g}p ps={2 * (n + 0.34):.4g}u pd={2 * (n + 0.34):.4g}u\n"
            f"xtapp VDD P1 VDD VDD sg13_lv_pmos w={p}u l=0.13u ng=1 as={0.34 * p:.4g}p ad={0.34 * p:.4g}p ps={2 * (p + 0.34):.4g}u pd={2 * (p + 0.34):.4g}u")


def stage_noise(d):
    # The stage drives its own gates, which stand for the two stages it drives
    # in the ring; the restorer's tap load and a wire estimate are added.
    deck = f"""* one ring stage at its switching point
{MODELS}
.include {ROOT}/circuits/ring.spice
vtop RTOP 0 {VMID + d / 2}
vbot RBOT 0 {VMID - d / 2}
vmid VMID 0 {VMID}
vss VSS 0 0
vdd VDD 0 {VDD}
.subckt stage P1 G RTOP RBOT VMID VSS
{stage_devices()}
.ends stage
xstage P1 G RTOP RBOT VMID VSS stage
vloop P1 G dc 0 ac 1
{tap_load()}
cwire P1 0 {WIRE_LOAD}
.control
set num_threads=1
op
print v(p1)
noise v(p1) vloop dec 20 1meg 1t
setplot noise2
print onoise_total
.endc
.end
"""
    out = ngspice(f"stage_{d:.2f}".replace(".", "p"), deck)
    match = re.search(r"onoise_total\s*=\s*([-+0-9.eE]+)", out)
    if not match:
        raise RuntimeError("no onoise_total in the stage noise run")
    return float(match.group(1))


def ring_edges(d):
    deck = f"""* ring and restorer on stiff rails
{MODELS}
.include {ROOT}/circuits/ring.spice
.include {ROOT}/circuits/restorer.spice
.option method=gear reltol=1e-4
vdd vdd 0 {VDD}
vtop top 0 {VMID + d / 2}
vbot bot 0 {VMID - d / 2}
vmid vmidn 0 {VMID}
rtop top rtop 10
rbot bot rbot 10
ctop rtop 0 2p
cbot rbot 0 2p
xring rtop rbot vmidn 0 p1 p2 p3 p4 p5 p6 p7 ring
xrest vdd 0 vdd p1 p2 p3 p4 p5 p6 p7 clk ckdiv restorer
cclk clk 0 50f
cdiv ckdiv 0 5f
.ic v(p1)={VMID + d / 2} v(p2)={VMID - d / 2} v(p3)={VMID + d / 2} v(p4)={VMID - d / 2}
.control
set num_threads=1
tran 1p 24n uic
write ring.raw v(p1) v(rtop) v(rbot)
.endc
.end
"""
    name = f"ring_{d:.3f}".replace(".", "p")
    ngspice(name, deck)
    waves = read_raw(FOLDER / "ring.raw")
    time, node = waves["time"], waves["v(p1)"]
    middle = float(np.mean(waves["v(rtop)"] + waves["v(rbot)"])) / 2
    rises, falls = crossings(time, node, middle, 0.3 * d, 8e-9)
    if len(rises) < 3 or len(falls) < 3:
        raise RuntimeError(f"the ring does not run at d = {d} V")
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    slope = np.gradient(node, time)
    slopes = [abs(np.interp(edge, time, slope)) for edge in np.concatenate([rises, falls])]
    return period, float(np.mean(slopes))


def rail_noise(d):
    points = ", ".join(f"{v}, {i}u" for v, i in RING_CURRENT_UA)
    deck = f"""* rail difference noise with the ring's current drawn
{MODELS}
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include {ROOT}/circuits/bias.spice
.include {ROOT}/circuits/railtop.spice
.include {ROOT}/circuits/railbottom.spice
.include {ROOT}/circuits/countclock.spice
.option rshunt=1e12
vdd vdd 0 {VDD}
vvmid vmidpin 0 {VMID}
rvmid vmidpin vmid 1k
vvctrl vctrlpin 0 dc {VMID + d / 2} ac 1
rvctrl vctrlpin vctrl 1k
xrails vdd 0 vdd vmid vctrl rtop rbot rtop div div countclock_rails
bring rtop rbot i = pwl(v(rtop) - v(rbot), -1, 0, 0.2, 0, {points}, 1, {2.5 * RING_CURRENT_UA[-1][1]}u)
.control
set num_threads=1
op
print v(rtop) - v(rbot)
noise v(rtop, rbot) vvctrl dec 20 1k 10g
setplot noise1
wrdata rails_noise.txt onoise_spectrum
.endc
.end
"""
    ngspice(f"rails_{d:.2f}".replace(".", "p"), deck)
    data = np.loadtxt(FOLDER / "rails_noise.txt")
    return data[:, 0], data[:, 1]


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    spiceinit = Path("/opt/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    (FOLDER / ".spiceinit").write_text(spiceinit.read_text())
    print("estimate from .noise, schematic ring stage and drivers, tt, 1.2 V, 27 C")
    for d in SETTINGS:
        sigma_v = stage_noise(d)
        period, slope = ring_edges(d)
        period_up, _ = ring_edges(d + 0.01)
        gain = math.log(period / period_up) / 0.01

        # every one of the 2N transitions of a period adds its own jitter
        sigma_edge = sigma_v / slope
        sigma_period = math.sqrt(2 * STAGES) * sigma_edge
        sigma_white = sigma_period * math.sqrt(RAMP / period)

        # the ramp integrates the frequency error that the rail noise causes
        frequency, density = rail_noise(d)
        window = (np.sin(math.pi * frequency * RAMP) / (math.pi * frequency)) ** 2
        sigma_rails = gain * math.sqrt(np.trapezoid(density**2 * window, frequency))
        fast = frequency >= 1 / RAMP
        sigma_fast = gain * math.sqrt(np.trapezoid((density**2 * window)[fast], frequency[fast]))
        sigma_d = math.sqrt(np.trapezoid(density**2, frequency))
        total = math.hypot(sigma_white, sigma_rails)

        tag = f"d{d:.2f}".replace(".", "p")
        figures = {
            "f_ring_ghz": 1e-9 / period,
            "stage_noise_uv": 1e6 * sigma_v,
            "node_slope_v_per_ns": 1e-9 * slope,
            "edge_jitter_fs": 1e15 * sigma_edge,
            "period_jitter_fs": 1e15 * sigma_period,
            "ramp_jitter_white_ps": 1e12 * sigma_white,
            "d_noise_uv": 1e6 * sigma_d,
            "dlnf_dd_per_v": gain,
            "ramp_jitter_rails_ps": 1e12 * sigma_rails,
            "ramp_jitter_rails_above_1mhz_ps": 1e12 * sigma_fast,
            "ramp_jitter_ps": 1e12 * total,
            "ramp_jitter_counts": total / period,
        }
        for name, value in figures.items():
            print(f"{tag}_{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
