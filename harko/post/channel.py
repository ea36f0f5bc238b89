"""Figures of the channel bench: bit errors, enable to first pulse, calibrated power."""

import sys

import numpy as np

from harko import measure
from harko.post.common import load, main
from harko.post.slots import bit_slots, code_at, crossing

PATTERN = "1010"        # the bench's data source, first bit first
SLOTS = 4               # bit periods judged after calibration
DECISION_DBM = -10.0    # a slot is a '1' above this power, halfway in dB from the target to nothing
SETTLED_FROM = 40e-9    # settled part of a pulse, from its rising edge
SETTLED_TO = 10e-9      # and before its falling edge
TRIAL_WINDOW = 40e-9    # settled end of the last trial, before ready rises


def figures(plot):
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

    if not powers:
        raise measure.MeasureError("no '1' was sent after calibration")
    result = {
        "bit_errors": errors,
        "pcal_dbm": measure.dbm(float(np.mean(powers))),
        "t_first_ns": (first_settle - t_en) * 1e9,
        "code": code_at(plot, t_ready + 5e-9, vdd),
    }
    result.update(last_trial(plot, t_ready, vdd, result["code"], result["pcal_dbm"]))
    return result


def last_trial(plot, t_ready, vdd, final_code, pcal_dbm):
    """Continuous-wave power of the last trial, and the pulses' power against it at the same code.

    The stage runs continuously through the last trial, which ends where ready rises. Its code is
    the final one when bit 0 is kept, and only then are the two powers compared.
    """
    t = plot["time"]
    code = code_at(plot, t_ready - TRIAL_WINDOW / 2, vdd)
    amplitude = measure.carrier_amplitude(t, plot["v(rf_out)"], t_ready - TRIAL_WINDOW, t_ready - 2e-9)
    result = {"trial_code": code, "trial_dbm": measure.dbm(amplitude)}
    if code == final_code:
        result["pulse_vs_cw_db"] = pcal_dbm - result["trial_dbm"]
    else:
        print(f"post: final code {final_code} differs from the last trial {code}, "
              "so pulse_vs_cw_db is not measured in this run", file=sys.stderr)
    return result


def body():
    for name, value in figures(load("channel.raw")).items():
        measure.emit(name, value)


if __name__ == "__main__":
    main(body)
