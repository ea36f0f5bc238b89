import math

import numpy as np
import pytest

from harko.post import wakeup

FREQ = 922e6


def _plot(amplitude_low, amplitude_high):
    t = np.arange(0.0, 220e-9, 50e-12)
    plot = {"time": t, "v(on_low)": np.where(t >= 50e-9, 1.2, 0.0)}
    for rail, amplitude in (("low", amplitude_low), ("high", amplitude_high)):
        carrier = amplitude * np.sin(2 * math.pi * FREQ * t)
        plot[f"v(rf_out_{rail})"] = np.where(t >= 80e-9, carrier, 0.0)
    return plot


def test_wakeup_prints_the_settled_power():
    values = wakeup.figures(_plot(0.3, 0.3))
    assert values["pout_low_dbm"] == pytest.approx(10 * math.log10(0.3**2 / 100 / 1e-3), abs=0.05)
    assert values["t_wake_ns"] == pytest.approx(31.0, abs=1.2)


@pytest.mark.parametrize("dead", ["low", "high"])
def test_wakeup_fails_when_a_driver_never_switches(dead):
    amplitudes = {"low": 0.3, "high": 0.3}
    amplitudes[dead] = 0.0002
    with pytest.raises(ValueError, match="no carrier"):
        wakeup.figures(_plot(amplitudes["low"], amplitudes["high"]))
