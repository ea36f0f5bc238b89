"""Write the synthesised harko_cal as a SPICE subcircuit of sg13g2 standard cells."""

import json
import re
import sys

PORTS = [
    "clk", "rst_n", "en", "comp", "bypass",
    "code_in[3]", "code_in[2]", "code_in[1]", "code_in[0]",
    "code[3]", "code[2]", "code[1]", "code[0]",
    "cal_on", "div_run", "comp_clk", "bias_on", "ready",
]
SUPPLIES = ["vdd", "vss"]
KIT_SUPPLIES = {"VDD": "vdd", "VSS": "vss"}


def kit_ports(path):
    """Port order of each cell in the kit's SPICE, continuation lines included."""
    ports = {}
    lines = open(path).read().replace("\n+", " ").splitlines()
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    return ports


def label(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace("[", "").replace("]", "")).strip("_")


def node(name):
    text = label(name)
    return f"n{text}" if text[:1].isdigit() else text


def convert(design, cells, top="harko_cal"):
    module = design["modules"][top]

    names = {}
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            port_name = name if len(bits) == 1 else f"{name}[{index}]"
            if bit in names:
                raise ValueError(f"ports {names[bit]} and {port_name} share one net")
            names[bit] = port_name
    missing = [port for port in PORTS if port not in names.values()]
    extra = [name for name in names.values() if name not in PORTS]
    if missing or extra:
        raise ValueError(f"ports differ from the subcircuit's order: missing {missing}, extra {extra}")
    nodes = {bit: node(name) for bit, name in names.items()}

    for name, net in sorted(module["netnames"].items(), key=lambda item: (item[1].get("hide_name", 0), item[0])):
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in nodes:
                net_name = name if len(net["bits"]) == 1 else f"{name}_{index}"
                candidate = node(net_name) or f"net{bit}"
                if candidate in nodes.values():
                    candidate = f"net{bit}"
                nodes[bit] = candidate

    lines = [".subckt harko_cal " + " ".join(node(port) for port in PORTS) + " " + " ".join(SUPPLIES)]
    used = set()
    for name, cell in sorted(module["cells"].items()):
        if cell["type"] not in cells:
            raise ValueError(f"cell {name} is a {cell['type']}, which the kit's SPICE does not hold")
        instance = "x" + label(name)
        if instance in used:
            raise ValueError(f"instance name {instance} is used twice")
        used.add(instance)
        connections = []
        for port in cells[cell["type"]]:
            if port in KIT_SUPPLIES:
                connections.append(KIT_SUPPLIES[port])
                continue
            bits = cell["connections"].get(port)
            if bits is None:
                if cell["port_directions"].get(port, "output") != "output":
                    raise ValueError(f"input {port} of {name} is not connected")
                connections.append(f"{instance}_{port.lower()}")
                continue
            if len(bits) != 1 or not isinstance(bits[0], int):
                raise ValueError(f"pin {port} of {name} is tied to {bits}, not a net")
            connections.append(nodes[bits[0]])
        extra = set(cell["connections"]) - set(cells[cell["type"]])
        if extra:
            raise ValueError(f"pins {sorted(extra)} of {name} are not in the kit's {cell['type']}")
        lines.append(f"{instance} {' '.join(connections)} {cell['type']}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main(json_path, kit_path, out_path):
    with open(json_path) as stream:
        design = json.load(stream)
    text = convert(design, kit_ports(kit_path))
    with open(out_path, "w") as stream:
        stream.write(text)


if __name__ == "__main__":
    try:
        main(*sys.argv[1:])
    except (ValueError, KeyError, OSError, TypeError) as error:
        print(f"write_spice: {error}", file=sys.stderr)
        sys.exit(1)
