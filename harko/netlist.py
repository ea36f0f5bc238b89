"""Kit devices of the netlist that a run simulated, flattened to the names of the raw file."""

import os
import sys

from harko.measure import MeasureError

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
PASSIVE = ("cap_cmim", "cap_rfcmim", "rhigh", "rppd", "rsil", "ntap1", "ptap1")
GROUND = ("0", "gnd")


def statements(text):
    """Lines of SPICE text with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip().lower()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def parse(lines):
    """Subcircuits as {name: (ports, instances)} and the top-level instances.

    An instance is (name, nets, model). Devices other than subcircuit calls are kept with the
    letter of their kind as the model, so that a MOS written as an M line is not passed over.
    """
    cells, top, current = {}, [], None
    for line in lines:
        words = line.split()
        head = words[0]
        if head == ".subckt":
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            cells[current] = (ports, [])
            continue
        if head.startswith(".ends"):
            current = None
            continue
        if head.startswith(".") or head[0] not in "xm":
            continue
        nets = [word for word in words[1:] if "=" not in word]
        if head[0] == "x":
            item = (head, nets[:-1], nets[-1])
        else:
            item = (head, nets[:4], "m-line")
        (cells[current][1] if current else top).append(item)
    return cells, top


def devices(texts, skip=("sg13g2_",)):
    """Every kit MOS below the top-level instances of project cells, as (model, flat nets).

    texts are the run's deck and the cells file that it includes. Instances of cells whose names
    start with one of skip (the kit's standard cells, used by the benches) are not walked.
    """
    cells, top = {}, []
    for text in texts:
        found_cells, found_top = parse(statements(text))
        cells.update(found_cells)
        top += found_top
    found = []

    def walk(path, cell, mapping):
        for name, nets, model in cells[cell][1]:
            flat = [net if net in GROUND else mapping.get(net, f"{path}.{net}") for net in nets]
            if model in cells:
                walk(f"{path}.{name}", model, dict(zip(cells[model][0], flat)))
            elif model in MOS:
                found.append((model, flat[:4]))
            elif model not in PASSIVE:
                raise MeasureError(f"{path}.{name} is a {model}, which is neither a cell nor a known kit device")

    for name, nets, model in top:
        if model.startswith(skip):
            continue
        if model not in cells:
            raise MeasureError(f"top-level {name} is a {model}, which is not defined in the run's netlist")
        walk(name, model, dict(zip(cells[model][0], nets)))
    return found


def run_devices(folder):
    """The devices of the run folder's deck (run.sp) and cells (cells.spice)."""
    texts = []
    for name in ("run.sp", "cells.spice"):
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            raise MeasureError(f"{path} is missing, so the devices of the run are unknown")
        with open(path) as handle:
            texts.append(handle.read())
    return devices(texts)


def saved_nets(found):
    """The node voltages that rate every device of found, as ngspice save names."""
    nets = sorted({net for _, nets in found for net in nets if net not in GROUND})
    return [f"v({net})" for net in nets]


def main(argv):
    """Print the save names for the devices of a run folder, for a deck's save command.

    A folder of "-" is read from standard input, because ngspice lower-cases the commands of a deck
    and so cannot pass its own folder's name in an argument.
    """
    if len(argv) != 1:
        sys.exit("usage: python3 -m harko.netlist RUN_FOLDER (or - to read it from standard input)")
    folder = sys.stdin.read().strip() if argv[0] == "-" else argv[0]
    try:
        names = saved_nets(run_devices(folder))
    except (MeasureError, OSError) as error:
        sys.exit(f"netlist: {error}")
    print(" ".join(names))


if __name__ == "__main__":
    main(sys.argv[1:])
