"""Figure of the quiet bench: output power after a kick with no carrier, at any frequency."""

import math

from harko import measure
from harko.post.common import load, main

WINDOW = (60e-9, 200e-9)   # from 40 ns after the kick


def figures(plot):
    result = {}
    t = plot["time"]
    v = plot["v(rf_out)"]
    power = measure.mean_power(t, v, v / 50.0, *WINDOW)
    # total power, not the fundamental alone, so that an oscillation at any frequency counts
    result["pout_dbm"] = measure.dbm(math.sqrt(2.0 * 50.0 * power))
    return result


def body():
    for name, value in figures(load("quiet.raw")).items():
        measure.emit(name, value)


if __name__ == "__main__":
    main(body)
