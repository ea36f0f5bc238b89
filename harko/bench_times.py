"""Wall time of every bench run of a signoff report folder, read from the files each run leaves.

Each run is one single-threaded ngspice process, so its wall time is close to its CPU time when no
more runs than cores go at once. The simulated time lists the stop time of each tran line of the deck,
once, even where a control loop repeats it. A stop set from a control variable is shown as such.
A command bench's run is timed from its command line to the end of its log, and its simulated time
reads "command", because its decks are its own.
"""

import os
import re
import sys
from collections import defaultdict

TRAN = re.compile(r"^\s*\.?tran\s+\S+\s+(?P<stop>\S+)", re.IGNORECASE | re.MULTILINE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def seconds(text):
    if text.startswith("$"):
        return None
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)s?", text.lower())
    if not match:
        raise ValueError(f"unreadable time {text!r}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def runs(spec_folder):
    table = defaultdict(list)
    for bench in sorted(os.listdir(spec_folder)):
        bench_folder = os.path.join(spec_folder, bench)
        if not os.path.isdir(bench_folder):
            continue
        for run in sorted(os.listdir(bench_folder)):
            folder = os.path.join(bench_folder, run)
            deck = os.path.join(folder, "run.sp")
            command = os.path.join(folder, "command.log.cmd")
            if os.path.isfile(command) and not os.path.isfile(deck):
                log = os.path.join(folder, "command.log")
                if not os.path.isfile(log):
                    raise FileNotFoundError(f"{folder}: a command run with no command.log")
                table[bench].append((run, os.path.getmtime(log) - os.path.getmtime(command), ("command",)))
                continue
            if not os.path.isfile(deck):
                continue
            ends = [os.path.join(folder, name) for name in ("post.log", "run.log") if os.path.isfile(os.path.join(folder, name))]
            wall = max(os.path.getmtime(end) for end in ends) - os.path.getmtime(deck)
            with open(deck) as handle:
                simulated = tuple(seconds(found["stop"]) for found in TRAN.finditer(handle.read()))
            table[bench].append((run, wall, simulated))
    return table


def main(spec_folder):
    table = runs(spec_folder)
    if not table:
        sys.exit(f"{spec_folder}: no bench runs")
    print("| Bench | Runs | Simulated time | Wall time a run (s) | All runs (CPU-min) |")
    print("|---|---|---|---|---|")
    total = 0.0
    for bench, items in table.items():
        walls = [wall for _, wall, _ in items]
        total += sum(walls)
        stops = max((sim for _, _, sim in items), key=len)
        simulated = " + ".join(
            stop if isinstance(stop, str) else "set in the run" if stop is None else f"{stop * 1e9:.0f} ns"
            for stop in stops
        )
        print(f"| {bench} | {len(items)} | {simulated} | {min(walls):.0f} to {max(walls):.0f} | {sum(walls) / 60:.1f} |")
    print(f"| all | {sum(len(items) for items in table.values())} | | | {total / 60:.1f} |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m harko.bench_times BUILD/SIGNOFF/NAME/spec")
    main(sys.argv[1])
