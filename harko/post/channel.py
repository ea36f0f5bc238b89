"""Figures of the channel bench: bit errors, enable to first pulse, calibrated power."""

import numpy as np

from harko import measure
from harko.post.common import load, main
from harko.post.slots import bit_slots, code_at, crossing

PATTERN = "1010"        # the bench's data source, first bit first
SLOTS = 4               # bit periods judged after calibration
DECISION_DBM = -10.0    # a slot is a '1' above this power, halfway in dB from the target to nothing
SETTLED_FROM = 40e-9    # settled part of a pulse, from its rising edge, for the bit decision
SETTLED_TO = 10e-9      # and before its falling edge
PULSE_FROM = 10e-9      # the calibrated power is the mean from here to the falling edge
TRIAL_WINDOW = 40e-9    # settled end of a trial, before its code changes
TRIAL_GUARD = 2e-9
SHORTEST_TRIAL = 100e-9  # a code held for less is a glitch between two trials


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
            powers.append(measure.mean_carrier_power(t, plot["v(rf_out)"], rise + PULSE_FROM, fall))
            if first_settle is None:
                first_settle = rise + measure.settle_time(centres, amplitudes, rise, amplitude, 1.0, until=fall - SETTLED_TO)

    if not powers:
        raise measure.MeasureError("no '1' was sent after calibration")
    result = {
        "bit_errors": errors,
        "pcal_dbm": measure.dbm_of_power(float(np.mean(powers))),
        "t_first_ns": (first_settle - t_en) * 1e9,
        "code": code_at(plot, t_ready + 5e-9, vdd),
    }
    result.update(trial_power(plot, vdd, t_ready, result["code"]))
    result["pulse_vs_cw_db"] = result["pcal_dbm"] - result["trial_dbm"]
    return result


def codes(plot, vdd):
    """The 4-bit code on code3 to code0 at every sample."""
    return sum((np.asarray(plot[f"v(code{bit})"]) > vdd / 2).astype(int) << bit for bit in range(4))


def trials(plot, vdd, t_ready):
    """(start, end, code) of every code held while cal_on is high, up to cal_on's fall."""
    t = plot["time"]
    t_on = crossing(t, plot["v(cal_on)"], vdd / 2, "rise")
    t_off = crossing(t, plot["v(cal_on)"], vdd / 2, "fall", after=t_on)
    if t_off > t_ready + 10e-9:
        raise measure.MeasureError("cal_on is still high after ready")
    code = codes(plot, vdd)
    inside = np.nonzero((t >= t_on) & (t <= t_off))[0]
    changes = inside[1:][np.diff(code[inside]) != 0]
    bounds = [t_on] + [float(t[index]) for index in changes] + [t_off]
    held = []
    for start, end in zip(bounds[:-1], bounds[1:]):
        if end - start >= SHORTEST_TRIAL:
            middle = int(np.searchsorted(t, (start + end) / 2))
            held.append((start, end, int(code[middle])))
    return held


def trial_power(plot, vdd, t_ready, final_code):
    """Settled continuous-wave power of the trial that last ran the final code."""
    t = plot["time"]
    ran = [trial for trial in trials(plot, vdd, t_ready) if trial[2] == final_code]
    if not ran:
        raise measure.MeasureError(f"no trial ran the final code {final_code}")
    _, end, code = ran[-1]
    amplitude = measure.carrier_amplitude(t, plot["v(rf_out)"], end - TRIAL_GUARD - TRIAL_WINDOW, end - TRIAL_GUARD)
    return {"trial_code": code, "trial_dbm": measure.dbm(amplitude)}


def body():
    for name, value in figures(load("channel.raw")).items():
        measure.emit(name, value)


if __name__ == "__main__":
    main(body)
