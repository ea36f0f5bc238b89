import math

import numpy as np
import pytest

from harko import measure
from harko.post import code_step, vcasc, vcasc_start

FREQ = 922e6
VDD = 1.2


def _sine(t, amplitude):
    return amplitude * np.sin(2 * math.pi * FREQ * t)


# VCASC

def _vcasc_plot(start_tau=20e-9, pulse_dip=0.02, pulse_tau=5e-9, ripple=0.02, ring=0.0):
    t = np.arange(0.0, 1800e-9, 50e-12)
    en = np.where(t >= 20e-9, VDD, 0.0)
    on = np.where(((t >= 300e-9) & (t < 600e-9)) | ((t >= 1600e-9) & (t < 1766.7e-9)), VDD, 0.0)
    code3 = np.where(t >= 450e-9, VDD, 0.0)
    v = np.where(t >= 20e-9, 1.0 - np.exp(-(t - 20e-9) / start_tau), 0.0)
    after_step = t >= 450e-9
    v[after_step] = 1.01 - 0.01 * np.exp(-(t[after_step] - 450e-9) / 10e-9)
    after_pulse = t >= 1600e-9
    since = t[after_pulse] - 1600e-9
    v[after_pulse] = 1.01 * (1.0 - pulse_dip * np.exp(-since / pulse_tau) * np.cos(2 * math.pi * ring * since))
    v = v + np.where(on > 0, _sine(t, ripple), 0.0)
    current = np.where(on > 0, -300e-6, -4e-6)
    return {"time": t, "v(vcasc)": v, "v(en)": en, "v(on)": on, "v(code3)": code3,
            "i(vbias_sup)": current}


def test_vcasc_figures_of_known_settling():
    result = vcasc.figures(_vcasc_plot())
    # an exponential with a 20 ns time constant, against its mean from 130 to 175 ns after en,
    # read at the end of the carrier period that holds it
    started = 1.0 - 20e-9 * (math.exp(-130 / 20) - math.exp(-175 / 20)) / 45e-9
    start = -20 * math.log(1.0 - started / 1.005)
    assert start <= result["t_start_ns"] <= start + 1.6 * 1e9 / FREQ
    assert result["start_error_pct"] == pytest.approx(100.0 * (started - 1.0), abs=0.01)
    assert result["vcasc_v"] == pytest.approx(1.01, abs=1e-4)
    # a 1 % step with a 10 ns time constant falls inside 0.5 % after 6.9 ns
    step = 10 * math.log(0.01 / (0.005 * 1.01))
    assert step <= result["t_step_ns"] <= step + 1.6 * 1e9 / FREQ
    # the ripple is averaged out: 2 % e^-4 is left at 20 ns
    assert result["error_20ns_pct"] == pytest.approx(2.0 * math.exp(-4.0), abs=0.01)
    assert result["droop_pct"] == pytest.approx(-2.0 * 5.0 / 1.0846 * (1 - math.exp(-1.0846 / 5.0)), abs=0.05)
    assert result["overshoot_pct"] == 0.0
    assert result["ring_count"] == 0
    assert result["on_ua"] == pytest.approx(300.0, rel=1e-3)
    assert result["idle_ua"] == pytest.approx(4.0, rel=1e-3)


def test_vcasc_start_figures_of_known_settling():
    plot = _vcasc_plot()
    keep = plot["time"] <= 200e-9
    result = vcasc_start.figures({name: values[keep] for name, values in plot.items()})
    # the same exponential as above, read against its own mean from 130 to 175 ns after en
    started = 1.0 - 20e-9 * (math.exp(-130 / 20) - math.exp(-175 / 20)) / 45e-9
    start = -20 * math.log(1.0 - started / 1.005)
    assert start <= result["t_start_ns"] <= start + 1.6 * 1e9 / FREQ
    assert result["vcasc_started_v"] == pytest.approx(started, abs=1e-4)
    assert result["start_ua"] == pytest.approx(4.0, rel=1e-3)


def test_vcasc_start_fails_when_vcasc_never_settles():
    t = np.arange(0.0, 200e-9, 50e-12)
    en = np.where(t >= 20e-9, VDD, 0.0)
    ramp = np.where(t >= 20e-9, (t - 20e-9) / 180e-9, 0.0)   # still rising through the window
    plot = {"time": t, "v(vcasc)": ramp, "v(en)": en, "i(vbias_sup)": np.full_like(t, -4e-6)}
    with pytest.raises(measure.MeasureError):
        vcasc_start.figures(plot)


def test_vcasc_error_sign_and_size():
    low = vcasc.figures(_vcasc_plot(pulse_dip=0.5, pulse_tau=10e-9))
    high = vcasc.figures(_vcasc_plot(pulse_dip=-0.5, pulse_tau=10e-9))
    assert low["error_20ns_pct"] == pytest.approx(50.0 * math.exp(-2.0), rel=0.02)
    assert high["error_20ns_pct"] == pytest.approx(low["error_20ns_pct"], rel=0.02)
    assert low["droop_pct"] < -30.0 < 0.0 < high["droop_pct"]


def test_vcasc_ringing_is_counted():
    # 8 % dip ringing at 50 MHz with a 20 ns decay: the first overshoot is 8 % e^-0.5 at 10 ns
    result = vcasc.figures(_vcasc_plot(pulse_dip=0.08, pulse_tau=20e-9, ring=50e6))
    assert result["overshoot_pct"] == pytest.approx(8.0 * math.exp(-0.5), rel=0.1)
    # half periods of 10 ns until the swing falls inside 0.1 %: e^-t/20ns < 0.1/8 before t = 88 ns
    assert result["ring_count"] == 8
    assert vcasc.figures(_vcasc_plot(pulse_dip=0.08, pulse_tau=20e-9))["ring_count"] == 0


def test_vcasc_that_never_settles_fails():
    with pytest.raises(measure.MeasureError):
        vcasc.figures(_vcasc_plot(start_tau=100e-9))


def test_vcasc_missing_vector_fails():
    plot = _vcasc_plot()
    del plot["v(code3)"]
    with pytest.raises(KeyError):
        vcasc.figures(plot)


def test_vcasc_truncated_run_fails():
    plot = {name: values[:25000] for name, values in _vcasc_plot().items()}
    with pytest.raises(measure.MeasureError):
        vcasc.figures(plot)


# CODE STEP

def _code_plot(amplitudes):
    t = np.arange(0.0, 50.01e-9, 10e-12)
    return {code: {"time": t, "v(rf_out)": _sine(t, amplitude)} for code, amplitude in amplitudes.items()}


def _amplitude(dbm):
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def test_code_step_between_the_bracketing_codes():
    levels = {6: -6.5, 7: -5.3, 8: -4.2, 9: -3.1, 10: -2.2}
    result = code_step.figures(_code_plot({code: _amplitude(dbm) for code, dbm in levels.items()}))
    assert result["code_below"] == 8
    assert result["step_db"] == pytest.approx(1.1, abs=0.01)
    assert result["pout6_dbm"] == pytest.approx(-6.5, abs=0.01)


def test_code_step_takes_the_step_where_the_target_falls():
    # a large step elsewhere must not be reported, in either place
    first = {6: -7.0, 7: -4.5, 8: -3.5, 9: -3.0}
    second = {6: -5.0, 7: -4.5, 8: -3.5, 9: -1.0}
    assert code_step.figures(_code_plot({c: _amplitude(d) for c, d in first.items()}))["step_db"] == pytest.approx(1.0, abs=0.01)
    assert code_step.figures(_code_plot({c: _amplitude(d) for c, d in second.items()}))["step_db"] == pytest.approx(1.0, abs=0.01)


def test_code_step_fails_when_the_target_is_not_bracketed():
    levels = {6: -3.9, 7: -3.0, 8: -2.0}
    with pytest.raises(measure.MeasureError):
        code_step.figures(_code_plot({code: _amplitude(dbm) for code, dbm in levels.items()}))


def test_code_step_fails_on_a_missing_code():
    levels = {6: -6.0, 8: -3.0}
    with pytest.raises(measure.MeasureError):
        code_step.figures(_code_plot({code: _amplitude(dbm) for code, dbm in levels.items()}))
    with pytest.raises(measure.MeasureError):
        code_step.figures(_code_plot({6: _amplitude(-5.0)}))
