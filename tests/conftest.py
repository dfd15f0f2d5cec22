import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def tank_run(tmp_path_factory):
    """Folder holding the raw files of tests/cases/rlc_tank.spice."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("rlc_tank")
    deck = folder / "rlc_tank.spice"
    shutil.copy(CASES / "rlc_tank.spice", deck)
    result = subprocess.run(
        [ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120
    )
    if result.returncode != 0:
        pytest.fail(f"ngspice failed on rlc_tank.spice:\n{result.stdout}\n{result.stderr}")
    return folder
