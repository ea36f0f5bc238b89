"""Figures of the calibration bench: the power of the first pulse at the chosen code."""

import numpy as np

from harko import measure
from harko.post.common import load, main
from harko.post.slots import bit_slots, code_at, crossing

SETTLED_FROM = 40e-9   # settled part of the pulse, from its rising edge
SETTLED_TO = 10e-9


def body():
    plot = load("calib.raw")
    t = plot["time"]
    vdd = float(np.max(plot["v(en)"]))
    t_ready = crossing(t, plot["v(ready)"], vdd / 2, "rise")
    pulses = bit_slots(t, plot["v(xcore.on)"], vdd / 2, after=t_ready)
    if not pulses:
        raise measure.MeasureError("no pulse after calibration")
    rise, fall = pulses[0]
    amplitude = measure.carrier_amplitude(t, plot["v(rf_out)"], rise + SETTLED_FROM, fall - SETTLED_TO)
    measure.emit("pcal_dbm", measure.dbm(amplitude))
    measure.emit("code", code_at(plot, t_ready + 5e-9, vdd))


if __name__ == "__main__":
    main(body)
