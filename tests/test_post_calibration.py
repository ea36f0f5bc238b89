import math

import numpy as np
import pytest

from harko.measure import MeasureError
from harko.post import calib, detector

FREQ = 922e6
PERIOD = 166.6667e-9
FIRST_STROBE = 80.6e-9
STEP = 10e-12


def _detector_plot(trip=0.215, slope=0.75, ripple=0.5e-3, tau_down=30e-9, tau_up=10e-9, extra=None):
    """A made-up detector run: a staircase of known amplitudes, then a fall and a rise of the code."""
    t = np.arange(0.0, 2415e-9, STEP)
    strobes = FIRST_STROBE + PERIOD * np.arange(15)
    clock = np.zeros_like(t)
    for strobe in strobes:
        clock[(t >= strobe) & (t < strobe + 83e-9)] = 1.2

    # staircase: reading n (strobes 1 to 9) sits in the period that ends at strobe n
    amplitudes = np.linspace(0.16, 0.32, 9)
    amplitude = np.full_like(t, amplitudes[0])
    for number, value in enumerate(amplitudes, start=1):
        amplitude[t > strobes[number] - PERIOD + 1e-9] = value
    replica = 0.30
    sdet = replica + slope * (amplitude - trip)

    # settling: the code falls before strobe 10 and rises before strobe 13
    down, up = strobes[10] - PERIOD / 2, strobes[13] - PERIOD / 2
    low, high = 0.25, 0.40
    later = t >= down
    sdet[later] = low + 0.05 * np.exp(-(t[later] - down) / tau_down)
    later = t >= up
    sdet[later] = high - 0.06 * np.exp(-(t[later] - up) / tau_up)
    sdet = sdet + ripple * np.sin(2 * math.pi * FREQ * t)
    if extra:
        # more ripple in the reading window of one strobe: (strobe number, amplitude)
        number, size = extra
        inside = (t > strobes[number] - 20e-9) & (t < strobes[number])
        sdet[inside] += size * np.sin(2 * math.pi * FREQ * t[inside])

    code3 = np.zeros_like(t)
    code3[(t >= strobes[6] - PERIOD / 2) & (t < down)] = 1.2
    code3[t >= up] = 1.2
    return {
        "time": t,
        "v(vdd)": np.full_like(t, 1.2),
        "v(rf_out)": amplitude * np.sin(2 * math.pi * FREQ * t),
        "v(comp_clk)": clock,
        "v(code3)": code3,
        "v(vcal_ref)": np.full_like(t, 0.5495),
        "v(vcal_cm)": np.full_like(t, 0.35),
        "v(xanalog.sdet)": sdet,
        "v(xanalog.srep)": np.full_like(t, replica),
    }


def test_trip_of_a_straight_line():
    amplitudes = [0.18, 0.20, 0.22, 0.24]
    differences = [0.75 * (value - 0.2131) for value in amplitudes]
    trip, above = detector.trip_amplitude(amplitudes, differences)
    assert trip == pytest.approx(0.2131, abs=1e-6)
    assert above == 2


def test_trip_needs_the_detector_to_rise_through_the_replica():
    amplitudes = [0.18, 0.20, 0.22, 0.24]
    falling = [-0.75 * (value - 0.2131) for value in amplitudes]
    with pytest.raises(MeasureError):
        detector.trip_amplitude(amplitudes, falling)
    with pytest.raises(MeasureError):
        detector.trip_amplitude(amplitudes[::-1], [0.75 * (value - 0.2131) for value in amplitudes[::-1]])


def test_trip_rejects_garbled_readings():
    with pytest.raises(MeasureError):
        detector.trip_amplitude([0.18, 0.20], [-0.01])
    with pytest.raises(MeasureError):
        detector.trip_amplitude([0.18, 0.20, 0.22], [-0.01, float("nan"), 0.01])
    with pytest.raises(MeasureError):
        detector.trip_amplitude([0.20], [0.0])


def test_settling_of_known_exponentials():
    t = np.arange(0.0, 300e-9, STEP)
    falling = 0.25 + 0.05 * np.exp(-t / 30e-9)
    assert detector.settle_time(t, falling, 0.0, 250e-9, 0.25) == pytest.approx(30e-9 * math.log(50 / 3), abs=0.05e-9)
    rising = 0.40 - 0.06 * np.exp(-t / 10e-9)
    assert detector.settle_time(t, rising, 0.0, 250e-9, 0.40) == pytest.approx(10e-9 * math.log(20), abs=0.05e-9)


def test_settling_still_outside_the_band_takes_the_whole_interval():
    t = np.arange(0.0, 300e-9, STEP)
    slow = 0.25 + 0.05 * np.exp(-t / 200e-9)
    assert detector.settle_time(t, slow, 0.0, 250e-9, 0.25) == pytest.approx(250e-9)
    with pytest.raises(MeasureError):
        detector.settle_time(t, slow, 250e-9, 100e-9, 0.25)


def test_figures_of_a_made_up_run():
    result = detector.figures(_detector_plot())
    assert result["trip_mv"] == pytest.approx(215.0, abs=0.2)
    assert result["trip_db"] == pytest.approx(20 * math.log10(0.215 / 0.1995), abs=0.01)
    assert result["ripple_mv"] == pytest.approx(1.0, abs=0.05)
    assert result["common_mode_v"] == pytest.approx(0.30, abs=1e-6)

    # the ripple would move the exit from the band, so the settling is read without it
    result = detector.figures(_detector_plot(ripple=0.0))
    assert result["settle_down_ns"] == pytest.approx(30 * math.log(50 / 3), abs=0.5)
    assert result["settle_up_ns"] == pytest.approx(10 * math.log(20), abs=0.5)


def test_figures_follow_the_trip_and_the_ripple():
    result = detector.figures(_detector_plot(trip=0.23, ripple=1.0e-3))
    assert result["trip_mv"] == pytest.approx(230.0, abs=0.2)
    assert result["ripple_mv"] == pytest.approx(2.0, abs=0.1)


@pytest.mark.parametrize("number", [3, 4])
def test_ripple_is_the_worse_of_the_two_readings_around_the_trip(number):
    # the trip at 0.215 V lies between the readings of strobes 3 (0.20 V) and 4 (0.22 V)
    result = detector.figures(_detector_plot(extra=(number, 1.0e-3)))
    assert result["ripple_mv"] == pytest.approx(3.0, abs=0.1)


def test_figures_fail_on_a_missing_or_truncated_run():
    plot = _detector_plot()
    del plot["v(xanalog.srep)"]
    with pytest.raises(MeasureError):
        detector.figures(plot)
    plot = _detector_plot()
    short = plot["time"] < 2000e-9
    with pytest.raises(MeasureError):
        detector.figures({name: values[short] for name, values in plot.items()})


# CALIBRATION SEARCH

def _chosen_plot(amplitude, code, stop=90e-9, vdd=1.2):
    """A made-up run at a chosen code: a carrier of known amplitude with harmonics and an offset."""
    t = np.arange(0.0, stop, 70e-12)
    phase = 2 * math.pi * FREQ * t
    plot = {
        "time": t,
        "v(vdd)": np.full_like(t, vdd),
        "v(rf_out)": amplitude * np.sin(phase) + 0.1 * amplitude * np.sin(3 * phase) + 0.01,
    }
    for bit in range(4):
        plot[f"v(code{bit})"] = np.full_like(t, vdd * ((code >> bit) & 1))
    return plot


def _amplitude(dbm):
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def test_power_and_code_at_the_chosen_code():
    result = calib.figures(_chosen_plot(_amplitude(-3.7), 6))
    assert result["pcal_dbm"] == pytest.approx(-3.7, abs=0.02)
    assert result["code"] == 6
    assert result["pcal_spread_db"] == 0


def test_a_tie_reports_the_outcome_farther_from_the_target():
    near, far = _chosen_plot(_amplitude(-3.6), 10), _chosen_plot(_amplitude(-4.9), 9)
    for chosen, tie in ((near, far), (far, near)):
        result = calib.figures(chosen, tie)
        assert result["pcal_dbm"] == pytest.approx(-4.9, abs=0.02)
        assert result["code"] == 9
        assert result["pcal_spread_db"] == pytest.approx(1.3, abs=0.03)


def test_a_tie_must_end_at_two_codes():
    with pytest.raises(MeasureError):
        calib.figures(_chosen_plot(_amplitude(-3.6), 10), _chosen_plot(_amplitude(-3.6), 10))


def test_search_fails_on_a_short_or_incomplete_run():
    with pytest.raises(MeasureError):
        calib.figures(_chosen_plot(_amplitude(-4.0), 6, stop=35e-9))
    plot = _chosen_plot(_amplitude(-4.0), 6)
    del plot["v(code2)"]
    with pytest.raises(KeyError):
        calib.figures(plot)
    assert calib.figures(_chosen_plot(0.0, 6))["pcal_dbm"] < -100


def test_ties_are_read_from_the_log():
    assert calib.ties_in_log("trial 8 reads 1\nties = 0\ntransients = 5\n") == 0
    assert calib.ties_in_log("tie at trial 6\nties = 1\n") == 1
    with pytest.raises(MeasureError):
        calib.ties_in_log("chosen code 5\n")
    with pytest.raises(MeasureError):
        calib.ties_in_log("ties = 0\nties = 1\n")
