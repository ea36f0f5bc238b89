import math

import numpy as np
import pytest

from harko import measure
from harko.rawfile import read_raw, vector

FREQ = 922e6


def test_carrier_amplitude_of_known_sinusoid(sine_raws):
    plot = read_raw(sine_raws[0])
    amplitude = measure.carrier_amplitude(vector(plot, "time"), vector(plot, "v(sig)"), 5e-9, 50e-9)
    assert amplitude == pytest.approx(0.25, rel=2e-3)


def test_dbm_of_known_amplitudes():
    assert measure.dbm(math.sqrt(0.1)) == pytest.approx(0.0, abs=1e-9)
    assert measure.dbm(2 * math.sqrt(0.1)) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.dbm(0.0)


def test_supply_power_and_sign(sine_raws):
    plot = read_raw(sine_raws[0])
    t = vector(plot, "time")
    supply = -measure.mean_power(t, np.full_like(t, 1.2), vector(plot, "i(vsup)"), 10e-9, 40e-9)
    assert supply == pytest.approx(1.2e-3, rel=1e-6)


def test_efficiency_rejects_a_dead_supply():
    assert measure.efficiency_pct(1e-3, 4e-3) == pytest.approx(25.0)
    with pytest.raises(measure.MeasureError):
        measure.efficiency_pct(1e-3, -4e-3)


def _burst(rise_ns, start_ns=20.0, stop_ns=120.0, amplitude=0.3):
    t = np.arange(0.0, 160e-9, 10e-12)
    ramp = np.clip((t - start_ns * 1e-9) / (rise_ns * 1e-9 / 0.8), 0.0, 1.0)
    ramp[t > stop_ns * 1e-9] = 0.0
    return t, amplitude * ramp * np.sin(2 * math.pi * FREQ * t)


def test_envelope_rise_of_a_linear_ramp():
    t, v = _burst(8.0)
    centres, amplitudes = measure.envelope(t, v)
    assert amplitudes.max() == pytest.approx(0.3, rel=5e-3)
    assert measure.rise_time(centres, amplitudes, 10e-9, 110e-9) == pytest.approx(8e-9, abs=0.6e-9)


def test_swapped_edge_is_not_a_rise():
    t, v = _burst(8.0)
    falling = v[::-1].copy()
    centres, amplitudes = measure.envelope(t, falling)
    # The reversed burst falls at its end and rises at 40 ns, so only that rise is found.
    rise = measure.rise_time(centres, amplitudes, 30e-9, 150e-9)
    assert rise < 2e-9
    with pytest.raises(measure.MeasureError):
        measure.rise_time(centres, amplitudes, 125e-9, 159e-9)


def test_settle_time_to_one_db():
    t, v = _burst(20.0)
    centres, amplitudes = measure.envelope(t, v)
    settle = measure.settle_time(centres, amplitudes, 20e-9, 0.3, until=118e-9)
    # 1 dB below 0.3 V is 0.267 V, reached 0.891 of the way up a 25 ns ramp
    assert settle == pytest.approx(0.891 * 25e-9, abs=1.2e-9)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(centres, amplitudes, 20e-9, 0.3)


def test_energy_of_a_known_pulse():
    t = np.linspace(0.0, 100e-9, 1001)
    p = np.where((t >= 20e-9) & (t <= 60e-9), 2e-3, 0.0)
    assert measure.energy(t, p, 0.0, 100e-9) == pytest.approx(80e-12, rel=1e-2)
    with pytest.raises(measure.MeasureError):
        measure.energy(t, p, 0.0, 200e-9)


@pytest.mark.parametrize("values", [[-0.7, -1.4], [-1.4, -0.7]])
def test_worst_in_both_orders(values):
    assert measure.worst(values, "min") == -1.4
    assert measure.worst(values, "max") == -0.7


def test_worst_rejects_nan_and_empty():
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, float("nan")], "max")
    with pytest.raises(measure.MeasureError):
        measure.worst([], "min")
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0], "mean")


def test_emit_refuses_a_missing_figure(capsys):
    measure.emit("pout_dbm", -0.5)
    assert capsys.readouterr().out == "pout_dbm = -0.5\n"
    with pytest.raises(measure.MeasureError):
        measure.emit("pout_dbm", float("nan"))
    with pytest.raises(measure.MeasureError):
        measure.emit("pout_dbm", None)


def test_carrier_power_at_100ps_steps():
    # a 0.2 V sine sampled where a trapezoidal run at 100 ps puts its points: -3.98 dBm
    t = np.arange(0.0, 60e-9, 100e-12)
    v = 0.2 * np.sin(2 * math.pi * FREQ * t + 0.3)
    amplitude = measure.carrier_amplitude(t, v, 10e-9, 55e-9)
    assert measure.dbm(amplitude) == pytest.approx(-3.98, abs=0.02)


def test_carrier_power_ignores_harmonics_and_offset():
    t = np.sort(np.concatenate((np.arange(0.0, 40e-9, 97e-12), np.arange(1e-12, 40e-9, 331e-12))))
    v = 0.6 + 0.25 * np.cos(2 * math.pi * FREQ * t) + 0.05 * np.sin(2 * 2 * math.pi * FREQ * t) \
        + 0.03 * np.cos(3 * 2 * math.pi * FREQ * t + 1.0)
    assert measure.carrier_amplitude(t, v, 5e-9, 35e-9) == pytest.approx(0.25, rel=1e-3)


def test_carrier_power_refuses_a_sparse_window():
    t = np.arange(0.0, 20e-9, 0.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.carrier_amplitude(t, np.sin(2 * math.pi * FREQ * t), 2e-9, 8e-9)


def test_mean_power_of_a_rising_envelope():
    # amplitude A (1 - exp(-t / tau)): the mean of its square over [0, T] is known in closed form
    t = np.arange(0.0, 60e-9, 20e-12)
    amplitude, tau, stop = 0.3, 3e-9, 50e-9
    rf = amplitude * (1.0 - np.exp(-t / tau)) * np.sin(2 * np.pi * 922e6 * t)
    periods = int(stop * 922e6)
    end = periods / 922e6
    square = end - 2 * tau * (1 - np.exp(-end / tau)) + tau / 2 * (1 - np.exp(-2 * end / tau))
    expected = amplitude ** 2 / 100.0 * square / end
    assert measure.mean_carrier_power(t, rf, 0.0, stop) == pytest.approx(expected, rel=0.01)
    # a fitted amplitude over the window reads lower than the mean power
    flat = measure.carrier_amplitude(t, rf, 0.0, stop)
    assert flat ** 2 / 100.0 < expected * 0.98


def test_power_in_dbm_refuses_nothing():
    assert measure.dbm_of_power(1e-3) == pytest.approx(0.0)
    with pytest.raises(measure.MeasureError):
        measure.dbm_of_power(0.0)
