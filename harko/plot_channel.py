"""Plot of the channel bench: output envelope, code steps and comparator decisions."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from harko import measure  # noqa: E402
from harko.rawfile import read_raw  # noqa: E402


def plot(run_folder, target):
    data = read_raw(os.path.join(run_folder, "channel.raw"))
    t = data["time"]
    vdd = float(np.max(data["v(en)"]))
    centres, amplitudes = measure.envelope(t, data["v(rf_out)"])
    code = sum((data[f"v(code{bit})"] > vdd / 2).astype(int) << bit for bit in range(4))

    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(8, 6.5))
    top.plot(centres * 1e6, amplitudes * 1e3, color="tab:blue")
    top.set_ylabel("rf_out amplitude (mV)")
    top.grid(alpha=0.3)
    middle.step(t * 1e6, code, where="post", color="tab:green")
    middle.set_ylabel("code")
    middle.set_yticks(range(0, 16, 3))
    middle.grid(alpha=0.3)
    bottom.plot(t * 1e6, data["v(en)"], label="en")
    bottom.plot(t * 1e6, data["v(cal_on)"] + 1.5 * vdd, label="cal_on")
    bottom.plot(t * 1e6, data["v(comp_out)"] + 3.0 * vdd, label="comp_out")
    bottom.plot(t * 1e6, data["v(ready)"] + 4.5 * vdd, label="ready")
    bottom.set_yticks([])
    bottom.legend(loc="upper left", fontsize=8, ncol=4)
    bottom.set_xlabel("time (us)")
    figure.suptitle(f"HARKO channel, {os.path.basename(os.path.normpath(run_folder))} corner")
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m harko.plot_channel RUN_FOLDER OUT.png")
    plot(sys.argv[1], sys.argv[2])
