import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
CASES = os.path.join(ROOT, "tests", "cases")


@pytest.fixture(scope="session")
def sine_raws(tmp_path_factory):
    """Raw files of a known sinusoid and supply, made by ngspice from tests/cases/sine.cir."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to make the raw files of the measurement tests"
    folder = tmp_path_factory.mktemp("sine")
    shutil.copy(os.path.join(CASES, "sine.cir"), folder)
    result = subprocess.run([ngspice, "-b", "sine.cir"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "sine.raw", folder / "sine_ascii.raw"
