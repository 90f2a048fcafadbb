"""Self-test counter through the stock ORFS flow, timed at the slow and fast corners."""

import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

DESIGN = "selftest"
PLATFORM = "ihp-sg13g2"
BUDGET_S = 35 * 60

# Slow and fast Liberty with their parasitics. IHP's extraction rules are nominal only, so we spread the
# capacitance by the kit's other rule sets (12 %), high at the slow corner and low at the fast one.
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.12),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.88),
}


class FlowError(Exception):
    pass


def run(command, log, cwd, env, deadline):
    """Run a command into its log, in its own process group so that a time-out ends all of it."""
    remaining = deadline - time.monotonic()
    if remaining <= 0:
        raise FlowError(f"out of time before {command[0]}")
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, start_new_session=True)
        try:
            code = process.wait(timeout=remaining)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} timed out; see {log}")
    if code != 0:
        raise FlowError(f"{command[0]} exited with {code}; see {log}")
    return log.read_text(errors="replace")


def route_violations(logs, reports):
    """DRC markers that the detailed router left, checked against its own count, plus antenna faults."""
    route_log = (logs / "5_2_route.log").read_text(errors="replace")
    counts = re.findall(r"Number of violations = (\d+)\.", route_log)
    if not counts:
        raise FlowError("the detailed router's log gives no violation count")
    drc_report = reports / "5_route_drc.rpt"
    if not drc_report.exists():
        raise FlowError(f"{drc_report} is missing")
    markers = len(re.findall(r"^\s*violation type:", drc_report.read_text(errors="replace"), re.M))
    if markers != int(counts[-1]):
        raise FlowError(f"{drc_report} holds {markers} violations, the router's log {counts[-1]}")

    # The last antenna check follows the router; its report file stays empty when it is clean.
    if not (reports / "drt_antennas.log").exists():
        raise FlowError(f"{reports / 'drt_antennas.log'} is missing")
    antennas = re.findall(r"ANT-0002\] Found (\d+) net violations", route_log)
    if not antennas:
        raise FlowError("the detailed router's log gives no antenna count")
    return markers, int(antennas[-1])


def scaled_spef(source, target, scale):
    text = source.read_text(errors="replace")
    if "*D_NET" not in text or "*C_UNIT 1 PF" not in text:
        raise FlowError(f"{source} holds no routed net in pF")
    target.write_text(text.replace("*C_UNIT 1 PF", f"*C_UNIT {scale} PF", 1))


def main():
    root = Path.cwd()
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    config = root / "flow" / "config.mk"
    for needed in (config, root / "rtl" / f"{DESIGN}.sv", root / "flow" / "sta.tcl", flow_home / "Makefile"):
        if not needed.exists():
            raise FlowError(f"{needed} is missing")

    work = root / "build" / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    logs_out = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else work
    sta_out = logs_out / "sta"
    sta_out.mkdir(parents=True, exist_ok=True)

    started = time.monotonic()
    deadline = started + BUDGET_S
    # Yosys's ABC hangs when TMPDIR is long.
    env = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=str(flow_home))

    # Stock flow, one thread. Only the three figures go to stdout, because signoff judges every "name = value" there.
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={config}", f"WORK_HOME={work}",
         "NUM_CORES=1", "finish"], logs_out / "orfs.log", work, env, deadline)

    tail = Path(PLATFORM) / DESIGN / "base"
    results, reports, logs = work / "results" / tail, work / "reports" / tail, work / "logs" / tail
    markers, antennas = route_violations(logs, reports)
    for needed in ("6_final.v", "6_final.spef", "6_final.odb", "6_final.gds"):
        if not (results / needed).exists():
            raise FlowError(f"{results / needed} is missing")

    # One corner a session
    slack = {}
    summary = []
    for corner, (liberty, scale) in CORNERS.items():
        spef = sta_out / f"{corner}.spef"
        scaled_spef(results / "6_final.spef", spef, scale)
        corner_env = dict(env, STA_CORNER=corner, STA_LIBERTY=str(flow_home / "platforms" / PLATFORM / "lib" / liberty),
                          STA_NETLIST=str(results / "6_final.v"), STA_SPEF=str(spef),
                          STA_SDC=str(root / "flow" / "constraint.sdc"), STA_REPORTS=str(sta_out))
        log = sta_out / f"{corner}.log"
        text = run(["sta", "-no_init", "-no_splash", "-exit", str(root / "flow" / "sta.tcl")], log, work, corner_env, deadline)
        if re.search(r"^Error", text, re.M):
            raise FlowError(f"OpenSTA reported an error at {corner}; see {log}")
        for check in ("setup", "hold"):
            found = re.findall(rf"^slack {corner} {check} (-?\d+\.\d+)$", text, re.M)
            if len(found) != 1:
                raise FlowError(f"no {check} slack at {corner} in {log}")
            slack[corner, check] = float(found[0])
        electrical = re.findall(rf"^electrical {corner} (\d+)$", text, re.M)
        if len(electrical) != 1:
            raise FlowError(f"no slew, capacitance and fanout count at {corner} in {log}")
        summary.append(f"{corner}: setup {slack[corner, 'setup']:.4f} ns, hold {slack[corner, 'hold']:.4f} ns, "
                       f"slew, capacitance and fanout violations {electrical[0]}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    summary += [f"router DRC markers {markers}, antenna net violations {antennas}",
                f"wall {time.monotonic() - started:.0f} s, CPU {usage.ru_utime + usage.ru_stime:.0f} s"]
    (logs_out / "summary.txt").write_text("\n".join(summary) + "\n")

    print(f"route_violations = {markers + antennas}")
    print(f"setup_slack_ns = {min(slack[corner, 'setup'] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(slack[corner, 'hold'] for corner in CORNERS):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as failure:
        print(f"flow: {failure}", file=sys.stderr)
        sys.exit(1)
