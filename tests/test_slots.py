import numpy as np
import pytest

from harko.measure import MeasureError
from harko.post.slots import bit_slots, code_at, crossing, crossings


def _square(high_ranges, stop=1e-6, step=1e-9, vdd=1.2):
    t = np.arange(0.0, stop, step)
    v = np.zeros_like(t)
    for start, end in high_ranges:
        v[(t >= start) & (t < end)] = vdd
    return t, v


def test_crossing_directions_are_not_swapped():
    t, v = _square([(100e-9, 300e-9)])
    assert crossing(t, v, 0.6, "rise") == pytest.approx(99.5e-9, abs=1e-9)
    assert crossing(t, v, 0.6, "fall") == pytest.approx(299.5e-9, abs=1e-9)
    with pytest.raises(MeasureError):
        crossing(t, v, 0.6, "rise", after=150e-9)
    with pytest.raises(MeasureError):
        crossings(t, v, 0.6, "up")


def test_bit_slots_skip_an_unfinished_pulse():
    t, v = _square([(100e-9, 200e-9), (400e-9, 500e-9), (900e-9, 2e-6)])
    slots = bit_slots(t, v, 0.6)
    assert len(slots) == 2
    assert slots[1][0] == pytest.approx(399.5e-9, abs=1e-9)
    assert slots[1][1] - slots[1][0] == pytest.approx(100e-9, abs=1e-9)
    assert len(bit_slots(t, v, 0.6, after=300e-9)) == 1


def test_code_reads_bit_order():
    t = np.linspace(0.0, 1e-6, 11)
    plot = {"time": t, "v(code3)": np.full_like(t, 1.2), "v(code2)": np.zeros_like(t),
            "v(code1)": np.zeros_like(t), "v(code0)": np.full_like(t, 1.2)}
    assert code_at(plot, 0.5e-6, 1.2) == 9
