"""Figures of the drawn stage's own carrier bench: code-15 power and drain efficiency."""

from harko import measure
from harko.post.carrier import WINDOW
from harko.post.common import load, main


def figures(plot):
    t = plot["time"]
    amplitude = measure.carrier_amplitude(t, plot["v(rf_out15)"], *WINDOW)
    supply = measure.mean_power(t, plot["v(vdd_pa15)"], -plot["i(vpa15)"], *WINDOW)
    return {
        "pout_dbm": measure.dbm(amplitude),
        "drain_eff_pct": measure.efficiency_pct(amplitude * amplitude / 2.0 / 50.0, supply),
    }


def body():
    for name, value in figures(load("carrier.raw")).items():
        measure.emit(name, value)


if __name__ == "__main__":
    main(body)
