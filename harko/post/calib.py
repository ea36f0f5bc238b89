"""Figures of the calibration search: the power at the chosen code."""

import numpy as np

from harko import measure
from harko.post.common import load, main
from harko.post.slots import code_at

# settled part of the last transient, which runs at the chosen code
SETTLED_FROM = 25e-9
SETTLED_TO = 40e-9


def body():
    plot = load("calib.raw")
    t = plot["time"]
    if t[-1] < SETTLED_TO - 1e-12:
        raise measure.MeasureError(f"the last transient ends at {t[-1] * 1e9:.1f} ns, before the window")
    vdd = float(np.max(plot["v(vdd)"]))
    amplitude = measure.carrier_amplitude(t, plot["v(rf_out)"], SETTLED_FROM, SETTLED_TO)
    measure.emit("pcal_dbm", measure.dbm(amplitude))
    measure.emit("code", code_at(plot, SETTLED_TO, vdd))


if __name__ == "__main__":
    main(body)
