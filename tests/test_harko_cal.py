import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "harko_cal.sv"
BENCH = ROOT / "tests" / "rtl" / "harko_cal_tb.sv"


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed, so the logic bench cannot run"
    return path


def test_rtl_compiles_alone(tmp_path):
    # d_cosim loads the design on its own, so it must elaborate without the testbench
    image = tmp_path / "harko_cal.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), str(RTL)], check=True, cwd=tmp_path)
    assert image.stat().st_size > 0


def test_logic_bench(tmp_path):
    image = tmp_path / "harko_cal_tb.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), str(RTL), str(BENCH)], check=True, cwd=tmp_path)
    result = subprocess.run(
        [tool("vvp"), "-n", str(image)], capture_output=True, text=True, cwd=tmp_path, timeout=300
    )
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    lines = result.stdout.strip().splitlines()
    assert lines, "the bench printed nothing"
    summary = re.fullmatch(r"(\d+) passed, (\d+) failed", lines[-1])
    assert summary, f"no summary on the last line:\n{output}"
    assert int(summary[2]) == 0, output
    assert int(summary[1]) > 100, output
