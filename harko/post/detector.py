"""Figures of the detector bench: trip amplitude, ripple and settling of the detector on the stage."""

import math

import numpy as np

from harko import measure
from harko.post.common import load, main
from harko.post.slots import crossing, crossings

# READING WINDOW
# The comparator reads at the strobe, at a random carrier phase. Levels are averaged over the
# 13.5 ns before it, and ripple is the peak-to-peak in the same window. The ripple that moves a
# decision is the one at the two readings on either side of the trip, so that is the figure.
WINDOW = 13.5e-9
GUARD = 0.3e-9

# STROBES OF THE CODE SEQUENCE
# Strobe numbers as the deck orders them: codes 3 to 11 are read at strobes 1 to 9, the fall
# from 11 to 7 comes just before strobe 10 and the rise from 7 to 11 just before strobe 13.
STAIRCASE = range(1, 10)
DOWN_READ, DOWN_FINAL = 11, 12
UP_READ, UP_FINAL = 13, 14
BAND = 3e-3


def strobes(t, clk, vdd):
    """Rising edges of comp_clk through half the supply."""
    return crossings(np.asarray(t), np.asarray(clk), 0.5 * vdd, "rise")


def window(strobe):
    return strobe - GUARD - WINDOW, strobe - GUARD


def level(t, v, strobe):
    t0, t1 = window(strobe)
    return measure.integrate(t, v, t0, t1) / (t1 - t0)


def ripple(t, v, strobe):
    t0, t1 = window(strobe)
    inside = (t >= t0) & (t <= t1)
    if inside.sum() < 10:
        raise measure.MeasureError(f"too few samples before the strobe at {strobe * 1e9:.1f} ns")
    return float(np.ptp(np.asarray(v)[inside]))


def trip_amplitude(amplitudes, differences):
    """Amplitude at which the detector meets the replica, and the index of the first reading above.

    differences are detector less replica, read at rising amplitudes. The crossing is interpolated
    linearly between the two readings on either side of the first change from below to above.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    differences = np.asarray(differences, dtype=float)
    if len(amplitudes) != len(differences) or len(amplitudes) < 2:
        raise measure.MeasureError("need two or more readings, one amplitude for each")
    if not np.all(np.isfinite(amplitudes)) or not np.all(np.isfinite(differences)):
        raise measure.MeasureError("a reading is not finite")
    if np.any(np.diff(amplitudes) <= 0):
        raise measure.MeasureError("the amplitudes of the staircase do not rise")
    for index in range(1, len(differences)):
        before, after = differences[index - 1], differences[index]
        if before < 0 <= after:
            share = -before / (after - before)
            return float(amplitudes[index - 1] + share * (amplitudes[index] - amplitudes[index - 1])), index
    raise measure.MeasureError("the detector never crosses the replica on the staircase")


def settle_time(t, v, t_step, t_read, final, band=BAND):
    """Time from t_step to the last exit from final +- band before t_read.

    A level outside the band at t_read gives the whole interval, which fails any limit under it.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not t_read > t_step:
        raise measure.MeasureError("the read comes before the step")
    inside = (t >= t_step) & (t <= t_read)
    if inside.sum() < 2:
        raise measure.MeasureError("no samples between the step and the read")
    times = t[inside]
    error = np.abs(v[inside] - final)
    if abs(np.interp(t_read, t, v) - final) > band:
        return t_read - t_step
    out = np.nonzero(error > band)[0]
    if not len(out):
        return 0.0
    last = out[-1]
    if last + 1 >= len(times):
        return t_read - t_step
    e0, e1 = error[last], error[last + 1]
    share = (e0 - band) / (e0 - e1)
    return float(times[last] + share * (times[last + 1] - times[last]) - t_step)


NAMES = ("time", "v(vdd)", "v(rf_out)", "v(comp_clk)", "v(code3)", "v(vcal_ref)", "v(vcal_cm)",
         "v(xanalog.sdet)", "v(xanalog.srep)")


def figures(plot):
    missing = [name for name in NAMES if name not in plot]
    if missing:
        raise measure.MeasureError(f"the plot lacks {', '.join(missing)}")
    t = plot["time"]
    vdd = float(np.max(plot["v(vdd)"]))
    sdet = plot["v(xanalog.sdet)"]
    srep = plot["v(xanalog.srep)"]
    edges = strobes(t, plot["v(comp_clk)"], vdd)
    if len(edges) < UP_FINAL + 1:
        raise measure.MeasureError(f"{len(edges)} strobes, the sequence needs {UP_FINAL + 1}")

    amplitudes, differences = [], []
    for number in STAIRCASE:
        t0, t1 = window(edges[number])
        amplitudes.append(measure.carrier_amplitude(t, plot["v(rf_out)"], t0, t1))
        differences.append(level(t, sdet, edges[number]) - level(t, srep, edges[number]))
    trip, above = trip_amplitude(amplitudes, differences)
    bracket = [edges[STAIRCASE[above - 1]], edges[STAIRCASE[above]]]
    reference = level(t, plot["v(vcal_ref)"] - plot["v(vcal_cm)"], edges[STAIRCASE[-1]])
    if not reference > 0:
        raise measure.MeasureError(f"vcal_ref is not above vcal_cm ({reference:g} V)")

    # code3 falls once, from 11 to 7, and rises last from 7 to 11
    code3 = plot["v(code3)"]
    down_step = crossing(t, code3, 0.5 * vdd, "fall")
    up_step = crossing(t, code3, 0.5 * vdd, "rise", after=down_step)
    if not edges[DOWN_READ - 1] > down_step > edges[DOWN_READ - 2] or not edges[UP_READ] > up_step > edges[UP_READ - 1]:
        raise measure.MeasureError("the code steps are not where the sequence puts them")
    low = level(t, sdet, edges[DOWN_FINAL])
    high = level(t, sdet, edges[UP_FINAL])
    return {
        "trip_mv": 1e3 * trip,
        "trip_db": 20.0 * math.log10(trip / reference),
        "common_mode_v": level(t, srep, edges[STAIRCASE[-1]]),
        "ripple_mv": 1e3 * max(ripple(t, sdet, strobe) for strobe in bracket),
        "ripple_high_mv": 1e3 * ripple(t, sdet, edges[UP_FINAL]),
        "settle_down_ns": 1e9 * settle_time(t, sdet, down_step, edges[DOWN_READ] - GUARD, low),
        "settle_up_ns": 1e9 * settle_time(t, sdet, up_step, edges[UP_READ] - GUARD, high),
    }


def body():
    for name, value in figures(load("detector.raw")).items():
        measure.emit(name, value)


if __name__ == "__main__":
    main(body)
