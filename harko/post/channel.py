"""Figures of the channel bench: bit errors, enable to first pulse, calibrated power."""

import numpy as np

from harko import measure
from harko.post.common import load, main
from harko.post.slots import bit_slots, code_at, crossing

PATTERN = "1010"        # the bench's data source, first bit first
SLOTS = 4               # bit periods judged after calibration
DECISION_DBM = -10.0    # a slot is a '1' above this power, halfway in dB from the target to nothing
SETTLED_FROM = 40e-9    # settled part of a pulse, from its rising edge
SETTLED_TO = 10e-9      # and before its falling edge


def body():
    plot = load("channel.raw")
    t = plot["time"]
    vdd = float(np.max(plot["v(en)"]))
    t_en = crossing(t, plot["v(en)"], vdd / 2, "rise")
    t_ready = crossing(t, plot["v(ready)"], vdd / 2, "rise", after=t_en)
    slots = bit_slots(t, plot["v(bit_clk)"], vdd / 2, after=t_ready)
    centres, amplitudes = measure.envelope(t, plot["v(rf_out)"])

    errors = max(0, SLOTS - len(slots))
    powers = []
    first_settle = None
    for index, (rise, fall) in enumerate(slots[:SLOTS]):
        expected = PATTERN[index % len(PATTERN)] == "1"
        amplitude = measure.carrier_amplitude(t, plot["v(rf_out)"], rise + SETTLED_FROM, fall - SETTLED_TO)
        sent = measure.dbm(max(amplitude, 1e-9)) > DECISION_DBM
        errors += int(sent != expected)
        if expected and sent:
            powers.append(amplitude)
            if first_settle is None:
                first_settle = rise + measure.settle_time(centres, amplitudes, rise, amplitude, 1.0, until=fall - SETTLED_TO)

    measure.emit("bit_errors", errors)
    if not powers:
        raise measure.MeasureError("no '1' was sent after calibration")
    measure.emit("pcal_dbm", measure.dbm(float(np.mean(powers))))
    measure.emit("t_first_ns", (first_settle - t_en) * 1e9)
    measure.emit("code", code_at(plot, t_ready + 5e-9, vdd))


if __name__ == "__main__":
    main(body)
