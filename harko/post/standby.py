"""Figures of the standby bench: supply current with enable low."""

import numpy as np

from harko import measure
from harko.post.common import load, main
from harko.post.slots import crossings

PERIODS = 3   # whole reference periods averaged, after the start-up has settled


def figures(plot):
    result = {}
    t = plot["time"]
    vdd = float(np.max(plot["v(ref_clk)"]))
    edges = crossings(t, plot["v(ref_clk)"], vdd / 2, "rise")
    if len(edges) < PERIODS + 1:
        raise measure.MeasureError(f"{len(edges)} reference edges, {PERIODS + 1} needed")
    start, stop = edges[-PERIODS - 1], edges[-1]
    ones = np.ones_like(t)

    def current(name):
        return -measure.mean_power(t, ones, plot[name], start, stop)

    core = current("i(vdd)") + current("i(vpa)")
    logic = current("i(vlogic)")
    result["core_ua"] = core * 1e6
    result["logic_ua"] = logic * 1e6
    result["ioff_ua"] = (core + logic) * 1e6
    return result


def body():
    for name, value in figures(load("standby.raw")).items():
        measure.emit(name, value)


if __name__ == "__main__":
    main(body)
