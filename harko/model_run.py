"""Compile and run the real-number model of the macro and read its figures."""

import math
import os
import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "harko_cal.sv"
MODEL = ROOT / "model" / "harko_model.sv"
TOP = ROOT / "model" / "harko_model_top.sv"

PARAMETERS = (
    "amp1_v", "amp8_v", "e1_pj", "ecal_pj", "ecal_code", "e15_pj", "idle_uw",
    "trip_gain", "det_gain", "comp_offset_mv", "t_wake_ns", "seed",
)
INTEGERS = ("ecal_code", "seed")
FIGURES = (
    "ratio_pct", "ratio_cal_pct", "pout15_dbm", "psup15_3000k_uw", "psup15_300k_uw",
    "psup_3000k_uw", "psup_1500k_uw", "psup_750k_uw", "psup_300k_uw",
    "pcal_m10_dbm", "pcal_m7_dbm", "pcal_m4_dbm", "code_m10", "code_m7", "code_m4", "t_first_ns",
)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class ModelError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if not path:
        raise ModelError(f"{name} is not on PATH")
    return path


def read_parameters(path):
    """'name = value' lines of a parameter file, with '#' comments."""
    parameters = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        match = FIGURE_LINE.match(text)
        if not match:
            raise ModelError(f"{path}:{number}: not a 'name = value' line: {line!r}")
        parameters[match[1]] = match[2]
    return parameters


def plusargs(parameters):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ModelError(f"model parameters missing: {', '.join(missing)}")
    unknown = sorted(set(parameters) - set(PARAMETERS))
    if unknown:
        raise ModelError(f"unknown model parameters: {', '.join(unknown)}")
    arguments = []
    for name in PARAMETERS:
        value = float(parameters[name])
        if not math.isfinite(value):
            raise ModelError(f"model parameter {name} is {value!r}")
        if name in INTEGERS:
            if value != int(value):
                raise ModelError(f"model parameter {name} must be a whole number, not {value!r}")
            arguments.append(f"+{name}={int(value)}")
        else:
            arguments.append(f"+{name}={value!r}")
    return arguments


def parse_figures(text):
    """Every 'name = number' line of a run; any other line that holds '=' is an error."""
    figures = {}
    for line in text.splitlines():
        if "=" not in line:
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise ModelError(f"unparsed line: {line!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise ModelError(f"unparsed value: {line!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"figure {match[1]} is {match[2]}")
        figures[match[1]] = value
    return figures


def compile_bench(sources, top, image, workdir):
    sources = [pathlib.Path(source).resolve() for source in sources]
    missing = [str(source) for source in sources if not source.is_file()]
    if missing:
        raise ModelError(f"missing sources: {', '.join(missing)}")
    command = [tool("iverilog"), "-g2012", "-s", top, "-o", str(image), *map(str, sources)]
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(image):
        raise ModelError(f"iverilog failed ({result.returncode}):\n{result.stdout}{result.stderr}")


def run_image(image, arguments, workdir, log):
    result = subprocess.run([tool("vvp"), "-n", str(image), *arguments], cwd=workdir, capture_output=True, text=True)
    pathlib.Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"vvp failed ({result.returncode}), log in {log}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def run_model(parameters, workdir, rtl=RTL):
    """Figures of the model top for one set of block parameters (dict of name to value)."""
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    arguments = plusargs(parameters)
    image = workdir / "harko_model_top.vvp"
    compile_bench([rtl, MODEL, TOP], "harko_model_top", image, workdir)
    figures = parse_figures(run_image(image, arguments, workdir, workdir / "harko_model_top.log"))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ModelError(f"the model printed no {', '.join(missing)}")
    return figures
