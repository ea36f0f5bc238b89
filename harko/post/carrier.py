"""Figures of the carrier bench: code-15 power, drain efficiency, span and device ratings."""

import itertools

import numpy as np

from harko import measure
from harko.netlist import GROUND, run_devices
from harko.post.common import load, main, run_dir

WINDOW = (25e-9, 50e-9)   # settled and still on; on falls at 50 ns


def wave(plot, net):
    if net in GROUND:
        return 0.0
    name = f"v({net})"
    if name not in plot:
        raise measure.MeasureError(f"{name} is not in the raw file, so its device cannot be rated")
    return np.asarray(plot[name], dtype=float)


def largest_pair_voltage(plot, found, kind):
    """Largest voltage between any two terminals of any device whose model contains kind."""
    chosen = [nets for model, nets in found if kind in model]
    if not chosen:
        raise measure.MeasureError(f"no {kind.strip('_')} device in the netlist")
    worst = 0.0
    for nets in chosen:
        waves = [wave(plot, net) for net in nets]
        for a, b in itertools.combinations(waves, 2):
            worst = max(worst, float(np.max(np.abs(np.asarray(a) - np.asarray(b)))))
    return worst


def output_power(plot, code):
    amplitude = measure.carrier_amplitude(plot["time"], plot[f"v(rf_out{code})"], *WINDOW)
    return amplitude * amplitude / 2.0 / 50.0, measure.dbm(amplitude)


def figures(plot, found):
    t = plot["time"]
    p15, dbm15 = output_power(plot, 15)
    _, dbm1 = output_power(plot, 1)
    # a source delivers power where its current is negative
    supply = measure.mean_power(t, plot["v(vdd_pa15)"], -plot["i(vpa15)"], *WINDOW)
    driver = measure.mean_power(t, plot["v(vdd15)"], -plot["i(vdd15)"], *WINDOW)
    return {
        "pout_dbm": dbm15,
        "drain_eff_pct": measure.efficiency_pct(p15, supply),
        "span_db": dbm15 - dbm1,
        "pout1_dbm": dbm1,
        "driver_mw": driver * 1e3,
        "vmax_lv_v": largest_pair_voltage(plot, found, "_lv_"),
        "vmax_hv_v": largest_pair_voltage(plot, found, "_hv_"),
    }


def body():
    for name, value in figures(load("carrier.raw"), run_devices(run_dir())).items():
        measure.emit(name, value)


if __name__ == "__main__":
    main(body)
