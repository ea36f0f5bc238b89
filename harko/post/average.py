"""Figures of the average bench: supply power at 3 Mb/s and the first pulse's settling."""

import numpy as np

from harko import measure
from harko.post.common import load, main
from harko.post.slots import bit_slots, crossing

SLOTS = 4              # whole bit periods averaged, two of 1010
SETTLED_FROM = 40e-9   # settled part of a pulse, from its rising edge
SETTLED_TO = 10e-9


def figures(plot):
    result = {}
    t = plot["time"]
    vdd = float(np.max(plot["v(en)"]))
    t_ready = crossing(t, plot["v(ready)"], vdd / 2, "rise")
    slots = bit_slots(t, plot["v(bit_clk)"], vdd / 2, after=t_ready)
    if len(slots) < 2:
        raise measure.MeasureError(f"{len(slots)} bit periods after ready, at least 2 needed")

    start = slots[0][0]
    stop = start + SLOTS * (slots[1][0] - slots[0][0])
    supply = -(measure.mean_power(t, np.full_like(t, vdd), plot["i(vdd)"], start, stop)
               + measure.mean_power(t, np.full_like(t, vdd), plot["i(vpa)"], start, stop))
    result["psup_mw"] = supply * 1e3

    rise, fall = slots[0]
    centres, amplitudes = measure.envelope(t, plot["v(rf_out)"])
    final = measure.carrier_amplitude(t, plot["v(rf_out)"], rise + SETTLED_FROM, fall - SETTLED_TO)
    settle = measure.settle_time(centres, amplitudes, rise, final, 1.0, until=fall - SETTLED_TO)
    result["t_settle_first_ns"] = settle * 1e9
    result["pfirst_dbm"] = measure.dbm(final)
    return result


def body():
    for name, value in figures(load("average.raw")).items():
        measure.emit(name, value)


if __name__ == "__main__":
    main(body)
