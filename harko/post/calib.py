"""Figures of the calibration search: the power at the chosen code."""

import os
import re

import numpy as np

from harko import measure
from harko.post.common import load, main, run_dir
from harko.post.slots import code_at

# settled part of the carrier at the chosen code, well before any strobe
SETTLED_FROM = 25e-9
SETTLED_TO = 40e-9

TARGET_DBM = -4.0


def outcome(plot):
    """(power in dBm, code) of one run at a chosen code."""
    t = plot["time"]
    if t[-1] < SETTLED_TO - 1e-12:
        raise measure.MeasureError(f"the run at the chosen code ends at {t[-1] * 1e9:.1f} ns, before the window")
    vdd = float(np.max(plot["v(vdd)"]))
    amplitude = measure.carrier_amplitude(t, plot["v(rf_out)"], SETTLED_FROM, SETTLED_TO)
    return measure.dbm(amplitude), code_at(plot, SETTLED_TO, vdd)


def figures(chosen, tie=None):
    """Power after the search. After a tie the search ends at either of two codes, and the one
    farther from the target is reported, because the logic may end at it."""
    outcomes = [outcome(chosen)] + ([outcome(tie)] if tie is not None else [])
    if tie is not None and outcomes[0][1] == outcomes[1][1]:
        raise measure.MeasureError(f"both outcomes of the tie end at code {outcomes[0][1]}")
    power, code = max(outcomes, key=lambda item: abs(item[0] - TARGET_DBM))
    powers = [item[0] for item in outcomes]
    return {"pcal_dbm": power, "code": code, "pcal_spread_db": max(powers) - min(powers)}


def ties_in_log(text):
    """The search's own count of followed ties, from the deck's log."""
    found = re.findall(r"(?m)^ties = (\d+)\s*$", text)
    if len(found) != 1:
        raise measure.MeasureError(f"the log gives {len(found)} counts of ties, not one")
    return int(found[0])


def body():
    folder = run_dir()
    with open(os.path.join(folder, "run.log"), errors="replace") as log:
        ties = ties_in_log(log.read())
    if ties > 1:
        raise measure.MeasureError(f"{ties} ties, while the search follows at most one")
    tie = load("calib_tie.raw") if ties else None
    if not ties and os.path.exists(os.path.join(folder, "calib_tie.raw")):
        raise measure.MeasureError("calib_tie.raw is there, but the log gives no tie")
    for name, value in figures(load("calib.raw"), tie).items():
        measure.emit(name, value)


if __name__ == "__main__":
    main(body)
