import pathlib
import shutil
import subprocess
import sys

import pytest

from harko import logic

ROOT = pathlib.Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "comp_sense_bit1.patch"


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return logic.run_logic(tmp_path_factory.mktemp("logic"))


def test_logic_bench_passes(clean):
    assert clean["failures"] == 0
    assert clean["checks"] > 1000


def test_no_unknown_outputs(clean):
    assert clean["unknown_outputs"] == 0
    assert clean["reset_samples"] >= 50


def test_command_prints_both_figures():
    result = subprocess.run([sys.executable, "-m", "harko.logic"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "failures = 0" in result.stdout.splitlines()
    assert "unknown_outputs = 0" in result.stdout.splitlines()


def test_command_fails_without_its_rtl(tmp_path):
    result = subprocess.run([sys.executable, "-m", "harko.logic", "--rtl", str(tmp_path / "absent.sv")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_fault_is_caught(tmp_path):
    assert "deliberate test bug" in FAULT.read_text().splitlines()[0].lower()
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    patcher = shutil.which("patch")
    assert patcher, "patch is needed to plant the fault"
    applied = subprocess.run([patcher, "-p1", "--forward", "--input", str(FAULT)], cwd=tmp_path,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    figures = logic.run_logic(tmp_path / "work", rtl=tmp_path / "rtl" / "harko_cal.sv")
    assert figures["failures"] > 0
