"""Figure of the code_step bench: the power step between the two codes on either side of -4 dBm."""

import os
import re

from harko import measure
from harko.post.common import load, main, run_dir

WINDOW = (25e-9, 50e-9)   # settled
TARGET_DBM = -4.0


def powers(plots):
    """Output power in dBm of every code, from a plot of v(rf_out) for each code."""
    result = {}
    for code, plot in plots.items():
        amplitude = measure.carrier_amplitude(plot["time"], plot["v(rf_out)"], *WINDOW)
        result[code] = measure.dbm(amplitude)
    if len(result) < 2:
        raise measure.MeasureError(f"{len(result)} codes were run, at least two are needed")
    return result


def step_around(by_code, target=TARGET_DBM):
    """(lower code, step in dB) of the adjacent codes whose powers bracket the target."""
    codes = sorted(by_code)
    for low, high in zip(codes, codes[1:]):
        if high != low + 1:
            raise measure.MeasureError(f"codes {low} and {high} are not adjacent")
        if by_code[low] <= target <= by_code[high]:
            return low, by_code[high] - by_code[low]
    raise measure.MeasureError(
        f"{target} dBm lies outside codes {codes[0]} to {codes[-1]} "
        f"({by_code[codes[0]]:.2f} to {by_code[codes[-1]]:.2f} dBm)")


def figures(plots):
    by_code = powers(plots)
    result = {f"pout{code}_dbm": value for code, value in sorted(by_code.items())}
    low, step = step_around(by_code)
    result["code_below"] = low
    result["step_db"] = step
    return result


def code_plots(folder):
    """The plot of each code that the walk ran, by code, from its code_step_CODE.raw."""
    plots = {}
    for name in sorted(os.listdir(folder)):
        found = re.fullmatch(r"code_step_(\d+)\.raw", name)
        if found:
            plots[int(found.group(1))] = load(name)
    return plots


def body():
    for name, value in figures(code_plots(run_dir())).items():
        measure.emit(name, value)


if __name__ == "__main__":
    main(body)
