"""Table and plot of output power against code from the code_sweep runs."""

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FOLDER = re.compile(r"^(?P<corner>\w+?)_code_(?P<code>\d+)(\.0)?$")
FIGURE = re.compile(r"^pout_dbm = (?P<value>\S+)$")


def read(sweep_folder):
    """{corner: {code: dBm}} from each run's post.log; a run without its figure is an error."""
    table = {}
    for name in sorted(os.listdir(sweep_folder)):
        match = FOLDER.match(name)
        if not match:
            continue
        with open(os.path.join(sweep_folder, name, "post.log")) as handle:
            values = [FIGURE.match(line.strip()) for line in handle]
        values = [found for found in values if found]
        if len(values) != 1:
            raise SystemExit(f"{name}: no single pout_dbm in post.log")
        table.setdefault(match["corner"], {})[int(match["code"])] = float(values[0]["value"])
    if not table:
        raise SystemExit(f"{sweep_folder}: no sweep runs")
    return table


def main(sweep_folder, target):
    table = read(sweep_folder)
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner, points in table.items():
        codes = sorted(points)
        axis.plot(codes, [points[code] for code in codes], marker="o", label=corner)
        print(corner, " ".join(f"{points[code]:.1f}" for code in codes))
    axis.axhline(-4.0, color="grey", linestyle="--", linewidth=1)
    axis.set_xlabel("code")
    axis.set_ylabel("output power (dBm)")
    axis.set_title("HARKO output power against code, driver and stage extracted")
    axis.grid(alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m harko.plot_sweep SWEEP_FOLDER OUT.png")
    main(sys.argv[1], sys.argv[2])
