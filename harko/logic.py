"""Logic bench: harko_cal inside the real-number model, self-checking, and its reset test."""

import argparse
import os
import pathlib
import sys
import tempfile

from harko import measure
from harko.model_run import RTL, ROOT, ModelError, compile_bench, parse_figures, plusargs, read_parameters, run_image

MODEL = ROOT / "model" / "harko_model.sv"
BENCH = ROOT / "model" / "logic_tb.sv"
RESET_BENCH = ROOT / "model" / "reset_tb.sv"
PARAMETERS = ROOT / "tests" / "cases" / "model_tt.txt"

# The second run wakes the detector after the first strobe (1.5 periods, 250 ns), so that
# the comparison of bit 3 reads no carrier and keeps the bit.
LATE_WAKE_NS = 400
RESET_SAMPLES = 50


def figure(figures, name, log):
    if name not in figures:
        raise ModelError(f"no '{name} = ' line in {log}")
    return figures[name]


def run_bench(image, parameters, workdir, label):
    log = workdir / f"{label}.log"
    output = run_image(image, plusargs(parameters), workdir, log)
    kept = []
    for line in output.splitlines():
        if line.startswith("FAIL"):
            print(f"{label}: {line}", file=sys.stderr)
        else:
            kept.append(line)
    return parse_figures("\n".join(kept)), log


def run_logic(workdir, rtl=RTL, parameters_file=PARAMETERS):
    """failures, checks, unknown_outputs and reset_samples of both benches."""
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    parameters = read_parameters(parameters_file)

    # SELF-CHECKING BENCH
    image = workdir / "logic_tb.vvp"
    compile_bench([rtl, MODEL, BENCH], "logic_tb", image, workdir)
    failures = 0
    checks = 0
    for label, overrides in (("logic_tt", {}), ("logic_late_wake", {"t_wake_ns": LATE_WAKE_NS})):
        figures, log = run_bench(image, {**parameters, **overrides}, workdir, label)
        run_checks = figure(figures, "checks", log)
        if run_checks <= 0:
            raise ModelError(f"{label}: no check ran ({log})")
        checks += run_checks
        failures += figure(figures, "failures", log)

    # RESET TEST
    image = workdir / "reset_tb.vvp"
    compile_bench([rtl, MODEL, RESET_BENCH], "reset_tb", image, workdir)
    figures, log = run_bench(image, parameters, workdir, "reset")
    samples = figure(figures, "samples", log)
    if samples < RESET_SAMPLES:
        raise ModelError(f"reset test sampled {samples:g} points, fewer than {RESET_SAMPLES}")

    return {
        "failures": failures,
        "checks": checks,
        "unknown_outputs": figure(figures, "unknown_outputs", log),
        "reset_samples": samples,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=str(RTL), help="calibration RTL to test")
    arguments = parser.parse_args()
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if folder:
            figures = run_logic(folder, pathlib.Path(arguments.rtl))
        else:
            with tempfile.TemporaryDirectory() as scratch:
                figures = run_logic(scratch, pathlib.Path(arguments.rtl))
        for name, value in figures.items():
            measure.emit(name, value)
    except Exception as error:  # every failure must fail the run, never pass silently
        print(f"logic: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
