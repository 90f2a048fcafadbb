import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def run_deck(tmp_path):
    """Run a deck from tests/cases in a fresh folder and return that folder."""

    def run(name):
        if shutil.which("ngspice") is None:
            pytest.fail("ngspice is not on PATH")
        shutil.copy(CASES / name, tmp_path / name)
        result = subprocess.run(
            ["ngspice", "-b", name], cwd=tmp_path, capture_output=True, text=True, timeout=120
        )
        assert result.returncode == 0, result.stdout + result.stderr
        return tmp_path

    return run


def write_raw(path, waves):
    """Write {name: array} as a binary ngspice raw file, time first."""
    names = list(waves)
    lines = [
        "Title: test case",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(waves[names[0]])}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    table = np.column_stack([np.asarray(waves[name], dtype="<f8") for name in names])
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode("ascii") + table.tobytes())
