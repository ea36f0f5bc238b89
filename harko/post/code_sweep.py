"""Figures of the code sweep: output power and stage supply power at one code."""

from harko import measure
from harko.post.common import load, main

WINDOW = (25e-9, 50e-9)   # settled


def figures(plot):
    result = {}
    t = plot["time"]
    amplitude = measure.carrier_amplitude(t, plot["v(rf_out)"], *WINDOW)
    result["pout_dbm"] = measure.dbm(amplitude)
    current = -measure.mean_power(t, t * 0 + 1.0, plot["i(vpa)"], *WINDOW)
    result["stage_ma"] = current * 1e3
    return result


def body():
    for name, value in figures(load("code_sweep.raw")).items():
        measure.emit(name, value)


if __name__ == "__main__":
    main(body)
