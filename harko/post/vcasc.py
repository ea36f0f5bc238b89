"""Figures of the vcasc bench: start-up of the cascode bias from en, a code step, and a pulse start."""

import math

import numpy as np

from harko import measure
from harko.post.common import load, main
from harko.post.slots import crossing

PERIOD = 1.0 / measure.CARRIER_HZ
STARTED = (150e-9, 195e-9)        # start window still running at every corner
BEFORE_STEP = (350e-9, 450e-9)    # continuous wave at code 7, just before code 3 rises
CONTINUOUS = (500e-9, 600e-9)     # continuous wave at code 15
IDLE = (900e-9, 1550e-9)          # between the continuous wave and the pulse
TOLERANCE_PCT = 0.5
RING_BAND_PCT = 0.1               # hysteresis of the ringing count
PULSE_AFTER = 1000e-9
PULSE_WATCH = 150e-9              # part of the pulse in which overshoot and ringing are read


def period_means(t, v, t0, t1):
    """Mean of v over each whole carrier period from t0 on, up to t1, with the periods' centres."""
    count = int(math.floor((t1 - t0) / PERIOD + 1e-9))
    if count < 1:
        raise measure.MeasureError("window shorter than one carrier period")
    starts = t0 + np.arange(count) * PERIOD
    means = np.array([measure.integrate(t, v, start, start + PERIOD) / PERIOD for start in starts])
    return starts + PERIOD / 2.0, means


def mean(t, v, t0, t1):
    return measure.integrate(t, v, t0, t1) / (t1 - t0)


def settle_time(t, v, t_edge, final, until, tol_pct=TOLERANCE_PCT):
    """Time from t_edge until the period means of v stay within tol_pct of final, up to until."""
    centres, means = period_means(t, v, t_edge, until)
    tol_db = 20.0 * math.log10(1.0 + tol_pct / 100.0)
    return measure.settle_time(centres, means, t_edge, final, tol_db, until=until)


def error_at(t, v, t_edge, delay, final):
    """Distance in percent of final of the mean of v over the four carrier periods centred delay after t_edge."""
    centre = t_edge + delay
    return 100.0 * (mean(t, v, centre - 2 * PERIOD, centre + 2 * PERIOD) / final - 1.0)


def ringing(errors, band=RING_BAND_PCT):
    """Overshoot past the final value after the deepest point, and the number of crossings of final.

    errors are period means in percent of final. A crossing counts once the error has left the
    band on the other side, so noise around a settled value does not count.
    """
    deepest = int(np.argmax(np.abs(errors)))
    sign = 1.0 if errors[deepest] > 0 else -1.0
    overshoot = max(0.0, float(np.max(-sign * errors[deepest:])))
    crossings = 0
    side = sign
    for error in errors[deepest:]:
        if error * side < -band:
            crossings += 1
            side = -side
    return overshoot, crossings


def figures(plot):
    t = plot["time"]
    vcasc = plot["v(vcasc)"]
    en = plot["v(en)"]
    on = plot["v(on)"]
    code3 = plot["v(code3)"]
    high = float(np.max(en))

    result = {}
    start_edge = crossing(t, en, 0.5 * high, "rise")
    started = mean(t, vcasc, *STARTED)
    result["t_start_ns"] = settle_time(t, vcasc, start_edge, started, STARTED[1]) * 1e9
    result["start_error_pct"] = 100.0 * (started / mean(t, vcasc, *BEFORE_STEP) - 1.0)

    step_edge = crossing(t, code3, 0.5 * high, "rise")
    final = mean(t, vcasc, *CONTINUOUS)
    result["vcasc_v"] = final
    result["t_step_ns"] = settle_time(t, vcasc, step_edge, final, CONTINUOUS[1]) * 1e9

    pulse_edge = crossing(t, on, 0.5 * high, "rise", after=PULSE_AFTER)
    _, means = period_means(t, vcasc, pulse_edge, pulse_edge + 20e-9)
    result["droop_pct"] = 100.0 * (float(np.min(means)) / final - 1.0)
    result["error_20ns_pct"] = abs(error_at(t, vcasc, pulse_edge, 20e-9, final))
    result["held_pct"] = 100.0 * (mean(t, vcasc, pulse_edge - 4 * PERIOD, pulse_edge) / final - 1.0)
    _, means = period_means(t, vcasc, pulse_edge, pulse_edge + PULSE_WATCH)
    overshoot, crossings = ringing(100.0 * (means / final - 1.0))
    result["overshoot_pct"] = overshoot
    result["ring_count"] = crossings

    current = -plot["i(vbias_sup)"]
    result["on_ua"] = mean(t, current, *CONTINUOUS) * 1e6
    result["idle_ua"] = mean(t, current, *IDLE) * 1e6
    return result


def body():
    for name, value in figures(load("vcasc.raw")).items():
        measure.emit(name, value)


if __name__ == "__main__":
    main(body)
