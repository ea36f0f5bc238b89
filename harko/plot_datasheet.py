"""Plots of the datasheet, drawn from the run folders of one sign-off of signoff/harko.toml."""

import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402

from harko import measure, plot_channel  # noqa: E402
from harko.post import detector  # noqa: E402
from harko.post.slots import bit_slots  # noqa: E402
from harko.rawfile import read_raw  # noqa: E402

CORNERS = ("slow", "tt", "fast")
COLOURS = {"slow": "tab:blue", "tt": "tab:green", "fast": "tab:red"}
RATES_KBPS = (3000, 1500, 750, 300)
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


class PlotError(Exception):
    pass


def figures(spec, bench, corner):
    """Every 'name = value' that a bench printed at a corner."""
    folder = os.path.join(spec, bench, corner)
    found = {}
    for log in ("post.log", "command.log", "run.log"):
        path = os.path.join(folder, log)
        if os.path.exists(path):
            for line in open(path):
                match = FIGURE_LINE.match(line.strip())
                if match:
                    try:
                        found[match[1]] = float(match[2])
                    except ValueError:
                        pass
    if not found:
        raise PlotError(f"no figures in {folder}")
    return found


def need(values, name, where):
    if name not in values:
        raise PlotError(f"{where} printed no {name}")
    return values[name]


# OUTPUT POWER AGAINST CODE
def staircase(spec, corner):
    """Codes 3 to 11 of the detector bench, read where its post reads them."""
    plot = read_raw(os.path.join(spec, "detector", corner, "detector.raw"))
    t = plot["time"]
    edges = detector.strobes(t, plot["v(comp_clk)"], float(np.max(plot["v(vdd)"])))
    codes, powers = [], []
    for code, number in zip(range(3, 12), detector.STAIRCASE):
        amplitude = measure.carrier_amplitude(t, plot["v(rf_out)"], *detector.window(edges[number]))
        codes.append(code)
        powers.append(measure.dbm(amplitude))
    return codes, powers


def power_vs_code(spec, target, model_spec):
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for corner in CORNERS:
        carrier = figures(spec, "carrier", corner)
        model = figures(model_spec, "model", corner)
        codes, powers = staircase(spec, corner)
        codes = [1] + codes + [15]
        powers = [need(carrier, "pout1_dbm", "carrier")] + powers + [need(carrier, "pout_dbm", "carrier")]
        axes.plot(codes, powers, "o", color=COLOURS[corner], label=f"{corner}, transistors")
        amp1, amp8 = need(model, "amp1_v", "model"), need(model, "amp8_v", "model")
        ratio = amp8 / amp1
        h = 8 * (ratio - 1) / (8 - ratio)
        a = amp1 * (1 + h)
        fit = np.arange(1, 15.01, 0.1)
        axes.plot(fit, [measure.dbm(a * c / (c + h)) for c in fit], "--", color=COLOURS[corner], lw=1,
                  label=f"{corner}, model")
    axes.axhline(-1, color="grey", lw=0.8)
    axes.axhline(-4, color="grey", lw=0.8, ls=":")
    axes.set_xlabel("code")
    axes.set_ylabel("output power (dBm)")
    axes.set_xticks(range(1, 16, 2))
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


# PULSE ENVELOPE
def pulse(spec, target):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        plot = read_raw(os.path.join(spec, "pulse", corner, "pulse.raw"))
        t = plot["time"]
        vdd = float(np.max(plot["v(bias_on)"]))
        slots = bit_slots(t, plot["v(xcore.xanalog.on)"], vdd / 2)
        if len(slots) != 1:
            raise PlotError(f"{len(slots)} pulses in the pulse bench at {corner}")
        rise = slots[0][0]
        centres, amplitudes = measure.envelope(t, plot["v(rf_out)"])
        inside = (centres > rise - 20e-9) & (centres < rise + 230e-9)
        axes.plot((centres[inside] - rise) * 1e9, amplitudes[inside] * 1e3, color=COLOURS[corner], label=corner)
    axes.set_xlabel("time from the pulse's logic edge (ns)")
    axes.set_ylabel("rf_out amplitude (mV)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


# SUPPLY POWER AGAINST DATA RATE
def supply_vs_rate(spec, target, model_spec):
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    rates = np.array(RATES_KBPS) / 1e3
    for corner in CORNERS:
        model = figures(model_spec, "model", corner)
        random = [need(model, f"psup_{rate}k_uw", "model") for rate in RATES_KBPS]
        axes.plot(rates, random, "o-", color=COLOURS[corner], label=f"{corner}, model, random data, -4 dBm")
        ends = [need(model, "psup15_3000k_uw", "model"), need(model, "psup15_300k_uw", "model")]
        axes.plot([3.0, 0.3], ends, "s--", color=COLOURS[corner], mfc="none", lw=1,
                  label=f"{corner}, model, 1010, code 15")
    average = figures(spec, "average", "tt")
    axes.plot([3.0], [need(average, "psup_mw", "average") * 1e3], "k*", ms=10,
              label="tt, transistors, 1010, code 15")
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xticks(rates)
    axes.set_xticklabels([f"{rate:g}" for rate in rates])
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("data rate (Mb/s)")
    axes.set_ylabel("average supply power (uW)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def main(spec, folder, model_spec=None):
    model_spec = model_spec or spec
    os.makedirs(folder, exist_ok=True)
    power_vs_code(spec, os.path.join(folder, "power_vs_code.png"), model_spec)
    pulse(spec, os.path.join(folder, "pulse.png"))
    supply_vs_rate(spec, os.path.join(folder, "supply_vs_rate.png"), model_spec)
    plot_channel.plot(os.path.join(spec, "channel", "tt"), os.path.join(folder, "calibration.png"))


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: python3 -m harko.plot_datasheet SIGNOFF_SPEC_FOLDER OUTPUT_FOLDER [MODEL_SPEC_FOLDER]")
    try:
        main(*sys.argv[1:])
    except Exception as error:
        sys.exit(f"plot_datasheet: {type(error).__name__}: {error}")
