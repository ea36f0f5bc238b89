"""Figure of the code_step bench: the power step between the two codes on either side of -4 dBm."""

import re

from harko import measure
from harko.post.common import load, main

WINDOW = (25e-9, 50e-9)   # settled
TARGET_DBM = -4.0


def powers(plot):
    """Output power in dBm of every code whose rf_out the raw file holds, by code."""
    result = {}
    for name in plot:
        found = re.fullmatch(r"v\(rf_out(\d+)\)", name)
        if found:
            amplitude = measure.carrier_amplitude(plot["time"], plot[name], *WINDOW)
            result[int(found.group(1))] = measure.dbm(amplitude)
    if len(result) < 2:
        raise measure.MeasureError(f"{len(result)} codes in the raw file, at least two are needed")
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


def figures(plot):
    by_code = powers(plot)
    result = {f"pout{code}_dbm": value for code, value in sorted(by_code.items())}
    low, step = step_around(by_code)
    result["code_below"] = low
    result["step_db"] = step
    return result


def body():
    for name, value in figures(load("code_step.raw")).items():
        measure.emit(name, value)


if __name__ == "__main__":
    main(body)
