import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
MUTATIONS = sorted((ROOT / "tests" / "mutations").glob("*.patch"))
# The logic and model tests and this file itself are left out of each mutated run, because the
# copy holds only harko/ and tests/.
OTHERS = ["--ignore=tests/test_harko_cal.py", "--ignore=tests/test_logic.py", "--ignore=tests/test_model.py",
          "--ignore=tests/test_mutations.py"]


def test_every_mutation_is_listed():
    assert len(MUTATIONS) == 11


@pytest.mark.parametrize("patch", MUTATIONS, ids=[path.stem for path in MUTATIONS])
def test_mutation_fails_a_test(patch, tmp_path):
    for folder in ("harko", "tests"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    patcher = shutil.which("patch")
    assert patcher, "patch is needed to apply the mutations"
    applied = subprocess.run([patcher, "-p1", "--forward", "--input", str(patch)], cwd=tmp_path,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider", *OTHERS, "tests"],
                            cwd=tmp_path, capture_output=True, text=True, timeout=600)
    # exit 1 is a failed test; a crash or a collection error is no catch
    assert result.returncode == 1, result.stdout[-2000:] + result.stderr[-2000:]
