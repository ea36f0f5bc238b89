"""Figures of the pulse bench: settling and rise after a long gap, pulse energy, idle power."""

import numpy as np

from harko import measure
from harko.post.common import load, main
from harko.post.slots import bit_slots

SETTLED_FROM = 40e-9   # settled part of the pulse, from its rising edge
SETTLED_TO = 10e-9
IDLE_AFTER = 100e-9    # idle power is taken from this long after the pulse to the end of the run
TAIL = 20e-9           # ring-down of the tank counted into the pulse
HELD_PERIODS = 20      # carrier periods averaged on the driver input before the pulse


def supply_power(plot, vdd):
    t = plot["time"]
    return -(plot["i(vdd)"] + plot["i(vpa)"]) * vdd


def figures(plot):
    result = {}
    t = plot["time"]
    vdd = float(np.max(plot["v(bias_on)"]))
    pulses = bit_slots(t, plot["v(xcore.xanalog.on)"], vdd / 2)
    if len(pulses) != 1:
        raise measure.MeasureError(f"{len(pulses)} pulses, one expected")
    rise, fall = pulses[0]

    centres, amplitudes = measure.envelope(t, plot["v(rf_out)"])
    final = measure.carrier_amplitude(t, plot["v(rf_out)"], rise + SETTLED_FROM, fall - SETTLED_TO)
    result["t_settle_ns"] = measure.settle_time(centres, amplitudes, rise, final, 1.0, until=fall - SETTLED_TO) * 1e9
    result["rise_ns"] = measure.rise_time(centres, amplitudes, rise - 5e-9, fall - SETTLED_TO) * 1e9
    result["pulse_dbm"] = measure.dbm(final)

    # the input carries the coupled carrier, so its level is a mean over whole periods
    held_from = rise - HELD_PERIODS / measure.CARRIER_HZ
    input_level = measure.integrate(t, plot["v(xcore.xanalog.xdriver.in)"], held_from, rise) / (rise - held_from)
    held_level = measure.integrate(t, plot["v(xcore.xanalog.xdriver.rep)"], held_from, rise) / (rise - held_from)
    result["hold_error_mv"] = abs(input_level - held_level) * 1e3

    power = supply_power(plot, vdd)
    idle_from = fall + IDLE_AFTER
    idle = measure.integrate(t, power, idle_from, t[-1]) / (t[-1] - idle_from)
    result["idle_uw"] = idle * 1e6
    spent = measure.energy(t, power, rise, fall + TAIL) - idle * (fall + TAIL - rise)
    result["energy_pj"] = spent * 1e12
    return result


def body():
    for name, value in figures(load("pulse.raw")).items():
        measure.emit(name, value)


if __name__ == "__main__":
    main(body)
