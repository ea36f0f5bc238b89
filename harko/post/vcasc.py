"""Figures of the vcasc bench: start-up of the cascode bias, a code step, and a pulse start."""

import math

import numpy as np

from harko import measure
from harko.post.common import load, main
from harko.post.slots import crossing

PERIOD = 1.0 / measure.CARRIER_HZ
HELD = (400e-9, 495e-9)          # after the start window, before the stage turns on
BEFORE_STEP = (900e-9, 1000e-9)   # continuous wave at code 7, just before code 3 rises
CONTINUOUS = (1300e-9, 1500e-9)   # continuous wave at code 15
IDLE = (2000e-9, 2450e-9)         # between the continuous wave and the pulse
TOLERANCE_PCT = 0.5
PULSE_AFTER = 2000e-9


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


def figures(plot):
    t = plot["time"]
    vcasc = plot["v(vcasc)"]
    bias_on = plot["v(bias_on)"]
    on = plot["v(on)"]
    code3 = plot["v(code3)"]
    high = float(np.max(bias_on))

    result = {}
    start_edge = crossing(t, bias_on, 0.5 * high, "rise")
    held = mean(t, vcasc, *HELD)
    result["t_start_ns"] = settle_time(t, vcasc, start_edge, held, HELD[1]) * 1e9
    result["start_error_pct"] = 100.0 * (held / mean(t, vcasc, *BEFORE_STEP) - 1.0)

    step_edge = crossing(t, code3, 0.5 * high, "rise")
    final = mean(t, vcasc, *CONTINUOUS)
    result["vcasc_v"] = final
    result["t_step_ns"] = settle_time(t, vcasc, step_edge, final, CONTINUOUS[1]) * 1e9

    pulse_edge = crossing(t, on, 0.5 * high, "rise", after=PULSE_AFTER)
    _, means = period_means(t, vcasc, pulse_edge, pulse_edge + 20e-9)
    result["droop_pct"] = 100.0 * (float(np.min(means)) / final - 1.0)
    result["error_20ns_pct"] = abs(error_at(t, vcasc, pulse_edge, 20e-9, final))
    result["held_pct"] = 100.0 * (mean(t, vcasc, pulse_edge - 4 * PERIOD, pulse_edge) / final - 1.0)

    current = -plot["i(vbias_sup)"]
    result["on_ua"] = mean(t, current, *CONTINUOUS) * 1e6
    result["idle_ua"] = mean(t, current, *IDLE) * 1e6
    return result


def body():
    for name, value in figures(load("vcasc.raw")).items():
        measure.emit(name, value)


if __name__ == "__main__":
    main(body)
