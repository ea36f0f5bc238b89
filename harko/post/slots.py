"""Edges and bit periods read from logic-level waveforms of a bench."""

import numpy as np

from harko.measure import MeasureError


def crossings(t, v, level, direction):
    above = np.asarray(v) > level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"direction must be 'rise' or 'fall', not {direction!r}")
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def crossing(t, v, level, direction, after=None):
    times = crossings(t, v, level, direction)
    if after is not None:
        times = times[times > after]
    if not len(times):
        raise MeasureError(f"no {direction} through {level:g} V" + (f" after {after:g} s" if after else ""))
    return float(times[0])


def bit_slots(t, v, level, after=None):
    """(rise, fall) of every whole high pulse, from the first rise after 'after'."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if after is not None:
        rises = rises[rises > after]
    slots = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            slots.append((float(rise), float(later[0])))
    return slots


def code_at(plot, when, vdd):
    """The 4-bit code on code3 to code0 at a time."""
    t = plot["time"]
    value = 0
    for bit in range(4):
        level = np.interp(when, t, plot[f"v(code{bit})"])
        value |= int(level > vdd / 2) << bit
    return value
