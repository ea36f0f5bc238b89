"""Figures of the flow bench: harko_cal through the kit's stock OpenROAD flow, its violations and its slack."""

import math
import os
import pathlib
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

from harko import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"

PLATFORM = "ihp-sg13g2"
DESIGN = "harko_cal"
VARIANT = "base"
CORES = 2
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

ROUTE_VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.M)
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", re.M)
SLACK = re.compile(r"^harko_slack (setup|hold) (\S+)\s*$", re.M)


class FlowError(Exception):
    pass


# REPORT PARSERS
def route_log(text):
    """Routing violations after the last detailed route, and antenna nets after that route."""
    routes = list(ROUTE_VIOLATIONS.finditer(text))
    if not routes:
        raise FlowError("the route log holds no 'Number of violations' line of the detailed router")
    last = routes[-1]
    antennas = list(ANTENNA_NETS.finditer(text, last.end()))
    if not antennas:
        raise FlowError("the route log holds no antenna check after the last detailed route")
    return int(last.group(1)), int(antennas[-1].group(1))


def route_report(text):
    """Violations listed by the detailed router's DRC report, which is empty when it is clean."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not (line.startswith((" ", "\t")) or line.startswith("bbox")):
            raise FlowError(f"unexpected line in the route DRC report: {line!r}")
    return count


def drc_database(text):
    """DRC items of KLayout's report database, split into local rules and whole-die density rules."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"the DRC report database does not parse: {error}") from None
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise FlowError("the DRC report database has no categories or no items")
    density = set()
    for category in categories.iter("category"):
        name = category.findtext("name")
        description = (category.findtext("description") or "").lower()
        if name is None:
            raise FlowError("a DRC category has no name")
        if "density" in description or "coverage" in description:
            density.add(name)
    local = {}
    global_density = {}
    for item in items.findall("item"):
        name = item.findtext("category")
        if name is None:
            raise FlowError("a DRC item has no category")
        name = name.strip("'")
        counts = global_density if name in density else local
        counts[name] = counts.get(name, 0) + 1
    return local, global_density


def sta_output(text):
    """Worst setup and hold slack in ns from one corner's timing run."""
    found = {}
    for match in SLACK.finditer(text):
        check, value = match.groups()
        if check in found:
            raise FlowError(f"the timing run printed {check} slack twice")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"{check} slack {value!r} is not a number") from None
        if not math.isfinite(slack) or abs(slack) >= 1e20:
            raise FlowError(f"{check} slack is {value}, so no path is constrained")
        found[check] = slack
    missing = {"setup", "hold"} - set(found)
    if missing:
        raise FlowError(f"the timing run printed no {' or '.join(sorted(missing))} slack")
    return found["setup"], found["hold"]


# FLOW
def read(path):
    if not path.is_file():
        raise FlowError(f"{path} was not written")
    return path.read_text(errors="replace")


def run(command, log, env):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


def run_flow(work, env):
    flow_home = env.get("FLOW_HOME")
    if not flow_home or not os.path.isdir(flow_home):
        raise FlowError("FLOW_HOME does not name the ORFS flow folder")
    command = [
        "make", "-C", flow_home,
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={CORES}",
        "finish", "drc",
    ]
    run(command, work / "flow.log", env)


def run_timing(work, env):
    results = work / "results" / PLATFORM / DESIGN / VARIANT
    platform = pathlib.Path(env["FLOW_HOME"]) / "platforms" / PLATFORM / "lib"
    slacks = {}
    for corner, liberty in CORNERS.items():
        corner_env = dict(env)
        corner_env.update(
            HARKO_LIBERTY=str(platform / liberty),
            HARKO_ODB=str(results / "6_final.odb"),
            HARKO_SPEF=str(results / "6_final.spef"),
            HARKO_SDC=str(SDC),
        )
        for name in ("HARKO_LIBERTY", "HARKO_ODB", "HARKO_SPEF"):
            if not os.path.isfile(corner_env[name]):
                raise FlowError(f"{corner_env[name]} is missing")
        log = work / f"sta_{corner}.log"
        command = ["openroad", "-no_init", "-no_splash", "-threads", str(CORES), "-exit", str(STA_SCRIPT)]
        run(command, log, corner_env)
        slacks[corner] = sta_output(read(log))
    return slacks


def figures(work, env):
    start = time.monotonic()
    run_flow(work, env)
    flow_seconds = time.monotonic() - start

    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    routing, antenna = route_log(read(logs / "5_2_route.log"))
    listed = route_report(read(reports / "5_route_drc.rpt"))
    if listed != routing:
        raise FlowError(f"the route log counts {routing} violations and its DRC report lists {listed}")
    local, density = drc_database(read(reports / "6_drc.lyrdb"))
    slacks = run_timing(work, env)

    breakdown = {
        "routing_drc": routing,
        "drc": sum(local.values()),
        "antenna_nets": antenna,
        "drc_density": sum(density.values()),
    }
    for corner, (setup, hold) in slacks.items():
        breakdown[f"setup_slack_{corner}_ns"] = setup
        breakdown[f"hold_slack_{corner}_ns"] = hold
    breakdown["flow_minutes"] = flow_seconds / 60.0

    for name, count in sorted(local.items()):
        print(f"flow: DRC {name}: {count}", file=sys.stderr)
    for name, count in sorted(density.items()):
        print(f"flow: DRC {name} (whole-die density, left to the chip's fill): {count}", file=sys.stderr)
    for name, value in breakdown.items():
        print(f"flow: {name} = {value:g}", file=sys.stderr)

    violations = routing + sum(local.values()) + antenna
    worst = min(min(pair) for pair in slacks.values())
    return violations, worst


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder or not os.path.isdir(folder):
            raise FlowError("SIGNOFF_DIR does not name the run folder")
        work = pathlib.Path(folder).resolve() / "orfs"
        work.mkdir(exist_ok=True)
        env = dict(os.environ, TMPDIR="/tmp")
        violations, worst = figures(work, env)
        measure.emit("violations", violations)
        measure.emit("worst_slack_ns", worst)
    except (FlowError, measure.MeasureError, OSError, KeyError) as error:
        print(f"flow: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
