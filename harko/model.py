"""Model bench: block parameters from the transistors at signoff's corner, then the real-number model."""

import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from harko import measure
from harko.model_run import run_model
from harko.post.slots import bit_slots, crossing, crossings
from harko.rawfile import read_raw

ROOT = pathlib.Path(__file__).resolve().parent.parent
OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")
PERIOD = 1 / 6e6
TARGET_AMPLITUDE = 0.1995   # -4 dBm on 50 ohm, the reference difference of the detector's figure

# CHAIN WINDOWS (benches/model_chain.sp)
CODE8 = (270e-9, 328e-9)
CODE1 = (370e-9, 408e-9)
CODE15 = (450e-9, 488e-9)
TAIL = 20e-9          # ring-down of the tank counted into a pulse, as in the pulse bench
IDLE_AFTER = 100e-9   # idle is read from this long after a pulse's end
IDLE_WINDOW = 40e-9
DETECTOR_TOL = 3e-3   # settled detector, as in the detector's settling rows

# DETECTOR WINDOWS (benches/model_detector.sp)
LOW_WINDOW = (240e-9, 298e-9)
HIGH_WINDOW = (360e-9, 418e-9)


class ModelBenchError(Exception):
    pass


# SIMULATION
def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelBenchError(f"not run by signoff: {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def listed_cells(netlist_text):
    return set(re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text, flags=re.MULTILINE | re.IGNORECASE))


def compose(deck, env, params, mismatch=False):
    """The deck under signoff's header and netlist, with its own copies of listed cells left out."""
    header = pathlib.Path(env["SIGNOFF_HEADER"]).read_text()
    if mismatch:
        header, count = re.subn(r"^(\.lib\s+\S+/cornerMOS(?:lv|hv)\.lib\s+mos_\w\w)\s*$", r"\1_mismatch", header,
                                flags=re.MULTILINE)
        if count != 2:
            raise ModelBenchError(f"{count} MOS corner lines in the header, two expected")
    netlist = env["SIGNOFF_NETLIST"]
    cells = listed_cells(pathlib.Path(netlist).read_text())
    lines = (ROOT / "benches" / deck).read_text().splitlines()
    body = []
    for line in lines[1:]:
        include = re.match(r"\s*\.include\s+\$ROOT/cells/(\S+)\.spice\s*$", line)
        if include and include[1] in cells:
            continue
        if re.match(r"\s*\.param\s", line):
            for name, value in params.items():
                line = re.sub(rf"\b{name}\s*=\s*[^\s$]+", f"{name}={value}", line)
        body.append(line.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk")))
    return "\n".join([lines[0], header, f".include {netlist}"] + body) + "\n"


def simulate(deck, env, name, params=None, mismatch=False):
    folder = pathlib.Path(env["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    init = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {kit / model}.osdi" for model in OSDI]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / "run.sp").write_text(compose(deck, env, params or {}, mismatch))
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ModelBenchError(f"ngspice failed on {deck} (exit {result.returncode}), see {folder / 'run.log'}")
    return folder


def supply_power(plot, vdd):
    return -(plot["i(vdd)"] + plot["i(vpa)"]) * vdd


def mean(t, y, window):
    return measure.integrate(t, y, *window) / (window[1] - window[0])


def pulse_energy(t, power, slot):
    """Supply energy of one pulse over its idle, read as the pulse bench reads it."""
    rise, fall = slot
    idle = mean(t, power, (fall + IDLE_AFTER, fall + IDLE_AFTER + IDLE_WINDOW))
    return measure.energy(t, power, rise, fall + TAIL) - idle * (fall + TAIL - rise), idle


def period_means(t, y, start, stop):
    count = int(math.floor((stop - start) * measure.CARRIER_HZ))
    edges = start + np.arange(count + 1) / measure.CARRIER_HZ
    values = np.array([mean(t, y, (edges[k], edges[k + 1])) for k in range(count)])
    return edges[1:], values


# BLOCK PARAMETERS
def chain(env, vdd):
    plot = read_raw(str(simulate("model_chain.sp", env, "chain") / "model_chain.raw"))
    t = plot["time"]
    out = plot["v(rf_out)"]
    result = {}
    for code, window in ((8, CODE8), (1, CODE1), (15, CODE15)):
        result[f"amp{code}_v"] = measure.carrier_amplitude(t, out, *window)

    # wake-up: the later of the envelope within 1 dB and the detector within 3 mV
    cal_on = crossing(t, plot["v(cal_on)"], vdd / 2, "rise")
    centres, amplitudes = measure.envelope(t, out)
    driver = measure.settle_time(centres, amplitudes, cal_on, result["amp8_v"], 1.0, until=CODE8[1])
    ends, difference = period_means(t, plot["v(xanalog.sdet)"] - plot["v(xanalog.srep)"], cal_on, CODE8[1])
    final = mean(t, plot["v(xanalog.sdet)"] - plot["v(xanalog.srep)"], CODE8)
    outside = np.nonzero(np.abs(difference - final) > DETECTOR_TOL)[0]
    if len(outside) and outside[-1] == len(difference) - 1:
        raise ModelBenchError("the detector has not settled at code 8 by the end of its window")
    detector = (ends[outside[-1]] if len(outside) else ends[0]) - cal_on
    result["t_wake_driver_ns"] = driver * 1e9
    result["t_wake_detector_ns"] = detector * 1e9
    result["t_wake_ns"] = max(driver, detector) * 1e9

    power = supply_power(plot, vdd)
    result["pcw15_mw"] = mean(t, power, CODE15) * 1e3
    slots = bit_slots(t, plot["v(pulse)"], vdd / 2)
    if len(slots) != 2:
        raise ModelBenchError(f"{len(slots)} pulses in the chain, two expected")
    idles = []
    for code, slot in zip((15, 1), slots):
        energy, idle = pulse_energy(t, power, slot)
        result[f"e{code}_pj"] = energy * 1e12
        idles.append(idle)
    result["idle_analog_uw"] = float(np.mean(idles)) * 1e6
    return result


def detector(env):
    plot = read_raw(str(simulate("model_detector.sp", env, "detector") / "model_detector.raw"))
    t = plot["time"]
    difference = plot["v(sdet)"] - plot["v(srep)"]
    readings = []
    for window in (LOW_WINDOW, HIGH_WINDOW):
        amplitude = measure.carrier_amplitude(t, plot["v(rf_out)"], *window)
        readings.append((amplitude, mean(t, difference, window)))
    (a_low, d_low), (a_high, d_high) = readings
    gain = (d_high - d_low) / (a_high - a_low)
    if not gain > 0:
        raise ModelBenchError(f"the detector does not rise with the amplitude ({gain:g} V/V)")
    trip = a_low - d_low / gain
    if not a_low - 0.02 <= trip <= a_high + 0.02:
        raise ModelBenchError(f"trip at {trip * 1e3:.1f} mV, too far outside the two readings to extrapolate")
    common_mode = mean(t, plot["v(srep)"], HIGH_WINDOW)
    return {"trip_mv": trip * 1e3, "det_gain": gain, "vcm_v": common_mode}


def comparator(env, common_mode):
    """Offset of one fixed-seed mismatch sample, as the comparator_offset bench reads it.

    Without mismatch the comparator is symmetric and its offset is zero, and at the slow corner its
    bisection cannot decide at a zero input, so the kit's mismatch models take the header's seed.
    """
    folder = simulate("comparator_offset.sp", env, "comparator", {"vcm": f"{common_mode:.4f}"}, mismatch=True)
    found = re.findall(r"^offset_mv\s*=\s*(\S+)", (folder / "run.log").read_text(), flags=re.MULTILINE)
    if len(found) != 1:
        raise ModelBenchError(f"the comparator run printed {len(found)} offsets, one expected")
    return float(found[0])


def pulse_at(env, vdd, code):
    bits = {f"bit{k}": (code >> k) & 1 for k in range(4)}
    plot = read_raw(str(simulate("model_pulse.sp", env, f"pulse_code{code}", bits) / "model_pulse.raw"))
    t = plot["time"]
    slots = bit_slots(t, plot["v(pulse)"], vdd / 2)
    if len(slots) != 1:
        raise ModelBenchError(f"{len(slots)} pulses at code {code}, one expected")
    energy, _ = pulse_energy(t, supply_power(plot, vdd), slots[0])
    return energy * 1e12


def idle_logic(env, vdd):
    plot = read_raw(str(simulate("model_idle.sp", env, "idle") / "model_idle.raw"))
    t = plot["time"]
    run = crossing(t, plot["v(div_run)"], vdd / 2, "rise")
    edges = [edge for edge in crossings(t, plot["v(ref_clk)"], vdd / 2, "rise") if edge > run + PERIOD]
    if len(edges) < 4:
        raise ModelBenchError(f"{len(edges)} reference edges after div_run, four needed")
    window = (edges[0], edges[3])
    turns = 0
    for stage in range(1, 11):
        for direction in ("rise", "fall"):
            times = crossings(t, plot[f"v(xdivider.g{stage})"], vdd / 2, direction)
            turns += int(np.sum((times > window[0] - PERIOD / 2) & (times < window[1])))
    if turns < 3:
        raise ModelBenchError(f"the divider's ring turned {turns} times in three reference periods")
    return -mean(t, plot["i(vlogic)"], window) * vdd * 1e6


# BENCH
def body():
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    figures = {}
    figures.update(chain(env, vdd))
    figures.update(detector(env))
    figures["comp_offset_mv"] = comparator(env, figures["vcm_v"])
    figures["idle_logic_uw"] = idle_logic(env, vdd)
    figures["idle_uw"] = figures["idle_analog_uw"] + figures["idle_logic_uw"]

    parameters = {
        "amp1_v": figures["amp1_v"],
        "amp8_v": figures["amp8_v"],
        "e1_pj": figures["e1_pj"],
        "e15_pj": figures["e15_pj"],
        "idle_uw": figures["idle_uw"],
        "trip_gain": figures["trip_mv"] / (TARGET_AMPLITUDE * 1e3),
        "det_gain": figures["det_gain"],
        "comp_offset_mv": figures["comp_offset_mv"],
        "t_wake_ns": figures["t_wake_ns"],
        "seed": int(os.environ.get("SIGNOFF_SEED") or 1),   # the data pattern's fixed seed
    }

    # the calibrated code comes from the model's own search, then its pulse is simulated
    work = pathlib.Path(env["SIGNOFF_DIR"]) / "model"
    first = run_model({**parameters, "ecal_code": 15, "ecal_pj": figures["e15_pj"]}, work / "search")
    code = int(round(first["code_m4"]))
    if code in (1, 15):
        figures["ecal_pj"] = figures[f"e{code}_pj"]
    else:
        figures["ecal_pj"] = pulse_at(env, vdd, code)
    figures["ecal_code"] = code
    model = run_model({**parameters, "ecal_code": code, "ecal_pj": figures["ecal_pj"]}, work / "final")

    figures["pout15_transistor_dbm"] = measure.dbm(figures["amp15_v"])
    figures["agree_db"] = model["pout15_dbm"] - figures["pout15_transistor_dbm"]
    figures.update(model)
    for name, value in figures.items():
        measure.emit(name, value)


def main():
    try:
        body()
    except Exception as error:  # any failure fails the bench, never a silent pass
        print(f"model: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
