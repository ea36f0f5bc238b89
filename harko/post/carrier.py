"""Figures of the carrier bench: code-15 power, drain efficiency, span and device ratings."""

import itertools
import os

import numpy as np

from harko import measure
from harko.post.common import load, main

DECK = "benches/carrier.sp"
CELLS = ("pa_driver", "pa_stage", "pa_unit")
WINDOW = (25e-9, 50e-9)   # settled and still on; on falls at 50 ns
GROUND = ("0", "gnd")


def _statements(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split("$")[0].split(";")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    return lines


def _instances(lines):
    """Subcircuit definitions and top-level instances as (name, nets, model)."""
    cells, top, current = {}, [], None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            cells[current] = ([w.lower() for w in words[2:]], [])
        elif head.startswith(".ends"):
            current = None
        elif head[0] == "x":
            nets = [w.lower() for w in words[1:] if "=" not in w]
            item = (head, nets[:-1], nets[-1])
            (cells[current][1] if current else top).append(item)
    return cells, top


def devices(root):
    """Every kit MOS of the deck's RF path as (model, flat terminal nets)."""
    cells = {}
    for name in CELLS:
        cells.update(_instances(_statements(os.path.join(root, "cells", name + ".spice")))[0])
    _, top = _instances(_statements(os.path.join(root, DECK)))
    found = []

    def walk(path, cell, mapping):
        for name, nets, model in cells[cell][1]:
            flat = [mapping.get(net, f"{path}.{net}") for net in nets]
            if model in cells:
                walk(f"{path}.{name}", model, dict(zip(cells[model][0], flat)))
            elif model.startswith("sg13_"):
                found.append((model, flat))

    for name, nets, model in top:
        if model in cells:
            walk(name, model, dict(zip(cells[model][0], nets)))
    if not found:
        raise measure.MeasureError("no kit MOS found in the RF path")
    return found


def largest_pair_voltage(plot, found, kind):
    worst = 0.0
    for model, nets in found:
        if kind not in model:
            continue
        waves = [0.0 if net in GROUND else plot[f"v({net})"] for net in nets]
        for a, b in itertools.combinations(waves, 2):
            worst = max(worst, float(np.max(np.abs(np.asarray(a) - np.asarray(b)))))
    return worst


def output_power(plot, code):
    amplitude = measure.carrier_amplitude(plot["time"], plot[f"v(rf_out{code})"], *WINDOW)
    return amplitude * amplitude / 2.0 / 50.0, measure.dbm(amplitude)


def body():
    plot = load("carrier.raw")
    t = plot["time"]

    p15, dbm15 = output_power(plot, 15)
    _, dbm1 = output_power(plot, 1)
    supply = measure.mean_power(t, plot["v(vdd_pa15)"], -plot["i(vpa15)"], *WINDOW)
    measure.emit("pout_dbm", dbm15)
    measure.emit("drain_eff_pct", measure.efficiency_pct(p15, supply))
    measure.emit("span_db", dbm15 - dbm1)
    measure.emit("pout1_dbm", dbm1)
    driver = measure.mean_power(t, plot["v(vdd15)"], -plot["i(vdd15)"], *WINDOW)
    measure.emit("driver_mw", driver * 1e3)

    found = devices(os.getcwd())
    measure.emit("vmax_lv_v", largest_pair_voltage(plot, found, "_lv_"))
    measure.emit("vmax_hv_v", largest_pair_voltage(plot, found, "_hv_"))


if __name__ == "__main__":
    main(body)
