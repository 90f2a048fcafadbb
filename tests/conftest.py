import shutil
import subprocess
from pathlib import Path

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
