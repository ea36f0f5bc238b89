import math

import numpy as np
import pytest

from harko import measure
from harko.post import carrier_stage

FREQ = 922e6
VDD = 1.2


def _plot(amplitude=0.3, stage_ma=4.0):
    t = np.arange(0.0, 51e-9, 15e-12)
    return {
        "time": t,
        "v(rf_out15)": amplitude * np.sin(2 * math.pi * FREQ * t),
        "v(vdd_pa15)": np.full_like(t, VDD),
        "i(vpa15)": np.full_like(t, -stage_ma * 1e-3),
    }


def test_stage_power_and_efficiency():
    values = carrier_stage.figures(_plot())
    p_out = 0.3 ** 2 / 100.0
    assert values["pout_dbm"] == pytest.approx(10 * math.log10(p_out / 1e-3), abs=0.01)
    assert values["drain_eff_pct"] == pytest.approx(100 * p_out / 4.8e-3, rel=1e-3)


def test_stage_refuses_a_flipped_supply():
    with pytest.raises(measure.MeasureError):
        carrier_stage.figures(_plot(stage_ma=-4.0))


def test_stage_fails_without_its_output():
    plot = _plot()
    del plot["v(rf_out15)"]
    with pytest.raises(KeyError):
        carrier_stage.figures(plot)
