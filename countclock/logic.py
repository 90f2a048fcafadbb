"""Logic bench: the self-test counter's two Icarus testbenches.

Run by signoff as `python3 -m countclock.logic [FOLDER]` from the project root;
FOLDER defaults to $SIGNOFF_DIR. Prints `failures = N` and `unknown_outputs = N`,
or nothing and a non-zero exit when a bench fails to build, run or report.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TIMEOUT = 120

# Each bench ends on one summary line; the first number proves that it ran.
BENCHES = {
    "selftest_tb": {
        "sources": ["rtl/selftest.sv", "model/countclock_model.sv", "tb/selftest_tb.sv"],
        "summary": re.compile(r"^summary: checks = (\d+), failures = (\d+)$"),
    },
    "selftest_reset_tb": {
        "sources": ["rtl/selftest.sv", "tb/selftest_reset_tb.sv"],
        "summary": re.compile(r"^summary: samples = (\d+), unknown_outputs = (\d+)$"),
    },
}


class LogicError(Exception):
    """A bench that could not be built, run or read."""


def parse_summary(text, pattern):
    """Return the figure of the single summary line of a bench's output."""
    found = [pattern.match(line.strip()) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise LogicError(f"expected one summary line, found {len(found)}")
    ran, figure = (int(group) for group in found[0].groups())
    if ran == 0:
        raise LogicError("the summary reports no checks")
    return figure


def run(command, folder, log):
    """Run a tool, keep its output in the folder, and fail on any error."""
    try:
        result = subprocess.run(
            command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT
        )
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[0]} timed out after {TIMEOUT} s") from None
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def run_bench(name, folder):
    bench = BENCHES[name]
    sources = [ROOT / source for source in bench["sources"]]
    for source in sources:
        if not source.is_file():
            raise LogicError(f"missing {source}")

    image = f"{name}.vvp"
    run(["iverilog", "-g2012", "-s", name, "-o", image, *map(str, sources)], folder, f"{name}.build.log")
    output = run(["vvp", "-n", image], folder, f"{name}.log")
    return parse_summary(output, bench["summary"])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("usage: python3 -m countclock.logic [FOLDER] (or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise LogicError(f"{tool} is not on PATH")
        failures = run_bench("selftest_tb", folder)
        unknown_outputs = run_bench("selftest_reset_tb", folder)
    except (LogicError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
