import math

import numpy as np
import pytest

from harko import measure, netlist
from harko.post import average, carrier, channel, pulse, quiet, standby, wakeup

FREQ = 922e6
VDD = 1.2


def _grid(stop, step=50e-12):
    return np.arange(0.0, stop, step)


def _sine(t, amplitude, phase=0.0):
    return amplitude * np.sin(2 * math.pi * FREQ * t + phase)


def _logic(t, ranges):
    v = np.zeros_like(t)
    for start, end in ranges:
        v[(t >= start) & (t < end)] = VDD
    return v


# CARRIER

NETLIST = """
.subckt unit drain gate casc vss
Xsw mid gate vss vss sg13_lv_nmos w=6u l=0.13u
Xcas drain casc mid vss sg13_hv_nmos w=21u l=0.45u
.ends
xstage drain15 drv on 0 unit
xbuf on in vbench 0 sg13g2_buf_1
"""


def _carrier_plot(amplitude15=0.3, amplitude1=0.03, stage_ma=4.0, driver_ma=0.4):
    t = _grid(60e-9)
    plot = {
        "time": t,
        "v(rf_out15)": _sine(t, amplitude15),
        "v(rf_out1)": _sine(t, amplitude1),
        "v(vdd_pa15)": np.full_like(t, VDD),
        "i(vpa15)": np.full_like(t, -stage_ma * 1e-3),
        "v(vdd15)": np.full_like(t, VDD),
        "i(vdd15)": np.full_like(t, -driver_ma * 1e-3),
        "v(drain15)": 1.2 + 1.1 * np.sin(2 * math.pi * FREQ * t),
        "v(drv)": _logic(t, [(0, 60e-9)]),
        "v(on)": np.full_like(t, VDD),
        "v(xstage.mid)": np.full_like(t, 0.1),
    }
    return plot


def test_carrier_power_efficiency_and_span():
    found = netlist.devices([NETLIST])
    values = carrier.figures(_carrier_plot(), found)
    p_out = 0.3 ** 2 / 100.0
    assert values["pout_dbm"] == pytest.approx(10 * math.log10(p_out / 1e-3), abs=0.01)
    # efficiency over the stage's supply alone: 0.9 mW / 4.8 mW
    assert values["drain_eff_pct"] == pytest.approx(100 * p_out / 4.8e-3, rel=1e-3)
    assert values["span_db"] == pytest.approx(20.0, abs=0.01)
    assert values["driver_mw"] == pytest.approx(0.48, rel=1e-3)
    # drain to source of the cascode: 2.3 V less 0.1 V; the switch sees at most 1.2 V
    assert values["vmax_hv_v"] == pytest.approx(2.3, abs=0.01)
    assert values["vmax_lv_v"] == pytest.approx(1.2, abs=0.01)


def test_carrier_refuses_a_flipped_supply():
    found = netlist.devices([NETLIST])
    with pytest.raises(measure.MeasureError):
        carrier.figures(_carrier_plot(stage_ma=-4.0), found)


def test_ratings_fail_on_a_missing_net_or_kind():
    plot = _carrier_plot()
    found = netlist.devices([NETLIST])
    del plot["v(xstage.mid)"]
    with pytest.raises(measure.MeasureError):
        carrier.largest_pair_voltage(plot, found, "_lv_")
    only_lv = [item for item in found if "_lv_" in item[0]]
    with pytest.raises(measure.MeasureError):
        carrier.largest_pair_voltage(_carrier_plot(), only_lv, "_hv_")


def test_walk_fails_on_an_unknown_cell_or_an_m_line():
    with pytest.raises(measure.MeasureError):
        netlist.devices([NETLIST.replace("sg13_hv_nmos", "sg13_hvx_nmos")])
    with pytest.raises(measure.MeasureError):
        netlist.devices([NETLIST.replace("xstage drain15 drv on 0 unit", "xstage drain15 drv on 0 nocell")])
    with pytest.raises(measure.MeasureError):
        netlist.devices([NETLIST.replace("Xsw mid", "Msw mid")])


def test_walk_names_nets_as_the_raw_file_does():
    found = netlist.devices([NETLIST])
    assert ("sg13_lv_nmos", ["xstage.mid", "drv", "0", "0"]) in found
    assert ("sg13_hv_nmos", ["drain15", "on", "xstage.mid", "0"]) in found
    assert len(found) == 2


def test_saved_nets_rate_every_device_and_leave_out_ground():
    found = netlist.devices([NETLIST])
    names = netlist.saved_nets(found)
    assert names == ["v(drain15)", "v(drv)", "v(on)", "v(xstage.mid)"]
    plot = _carrier_plot()
    kept = {name: plot[name] for name in ["time"] + names}
    assert carrier.largest_pair_voltage(kept, found, "_hv_") == pytest.approx(2.3, abs=0.01)
    assert carrier.largest_pair_voltage(kept, found, "_lv_") == pytest.approx(1.2, abs=0.01)


TWO_SWITCHES = """
.subckt pair drain gate casc vss
Xsw_a mid_a gate vss vss sg13_lv_nmos w=6u l=0.13u
Xsw_b mid_b gate vss vss sg13_lv_nmos w=6u l=0.13u
Xcas drain casc mid_a vss sg13_hv_nmos w=21u l=0.45u
.ends
xstage drain15 drv on 0 pair
"""


@pytest.mark.parametrize("worst", ["xstage.mid_a", "xstage.mid_b"])
def test_ratings_take_the_worst_of_two_devices_in_either_order(worst):
    found = netlist.devices([TWO_SWITCHES])
    plot = _carrier_plot()
    plot["v(xstage.mid_a)"] = np.full_like(plot["time"], 0.1)
    plot["v(xstage.mid_b)"] = np.full_like(plot["time"], 0.1)
    # 1.45 V from drain to source on one switch, 1.2 V on the other
    plot[f"v({worst})"] = np.full_like(plot["time"], 1.45)
    assert carrier.largest_pair_voltage(plot, found, "_lv_") == pytest.approx(1.45, abs=0.01)


# CHANNEL

CAL_ON = 200e-9
READY = 1033.3e-9
BIT_START = 1.1e-6


def _channel_plot(slots_on=(0, 2), trials=(8, 4, 6, 5), final_code=5, amplitude=0.2, trial_amplitudes=None,
                  envelope=None, slots=4):
    """A made-up channel run: four trials at a continuous carrier, then four bit periods of 1010.

    envelope gives a pulse's amplitude against the time from its rising edge, flat by default.
    """
    t = _grid(2.4e-6, 20e-12)
    trial_amplitudes = trial_amplitudes or {}
    bounds = [CAL_ON, CAL_ON + 333.3e-9, CAL_ON + 500e-9, CAL_ON + 666.7e-9, READY]
    bits = [(BIT_START + k * 333.3e-9, BIT_START + k * 333.3e-9 + 166.7e-9) for k in range(slots)]
    rf = np.zeros_like(t)
    code = np.full(len(t), final_code)
    for (start, end), trial in zip(zip(bounds[:-1], bounds[1:]), trials):
        inside = (t >= start) & (t < end)
        code[inside] = trial
        rf[inside] = _sine(t[inside], trial_amplitudes.get(trial, 0.21))
    code[t < CAL_ON] = 0
    for index in slots_on:
        inside = (t >= bits[index][0]) & (t < bits[index][1])
        shape = np.ones(inside.sum()) if envelope is None else envelope(t[inside] - bits[index][0])
        rf[inside] = shape * _sine(t[inside], amplitude)
    plot = {"time": t, "v(en)": _logic(t, [(100e-9, 2.4e-6)]), "v(ready)": _logic(t, [(READY, 2.4e-6)]),
            "v(cal_on)": _logic(t, [(CAL_ON, READY)]), "v(bit_clk)": _logic(t, bits), "v(rf_out)": rf}
    for bit in range(4):
        plot[f"v(code{bit})"] = ((code >> bit) & 1) * VDD
    return plot


def test_channel_counts_no_error_on_1010():
    values = channel.figures(_channel_plot())
    assert values["bit_errors"] == 0
    assert values["code"] == 5
    assert values["pcal_dbm"] == pytest.approx(measure.dbm(0.2), abs=0.02)
    # first pulse at 1.1 us and en at 0.1 us; the settling is read to the end of a carrier period
    assert 1000.0 <= values["t_first_ns"] <= 1000.0 + 2.0 / FREQ * 1e9
    assert values["trial_code"] == 5
    assert values["pulse_vs_cw_db"] == pytest.approx(20 * math.log10(0.2 / 0.21), abs=0.02)


@pytest.mark.parametrize("slots_on, errors", [((0,), 1), ((0, 1, 2), 1), ((2,), 1), ((0, 2, 3), 1)])
def test_channel_counts_wrong_bits(slots_on, errors):
    values = channel.figures(_channel_plot(slots_on=slots_on))
    assert values["bit_errors"] == errors


def test_channel_counts_the_bits_that_never_came():
    values = channel.figures(_channel_plot(slots_on=(0,), slots=2))
    assert values["bit_errors"] == 2


def test_calibrated_power_is_the_mean_from_10_ns_after_the_edge():
    # 6 dB over the settled amplitude for the first 10 ns, which the mean leaves out, then 1.5 times
    # for 30 ns, which it keeps as power
    def overshoot(since):
        return np.where(since < 10e-9, 2.0, np.where(since < 40e-9, 1.5, 1.0))

    values = channel.figures(_channel_plot(envelope=overshoot))
    span = 166.7e-9 - 10e-9
    mean = (30e-9 * 1.5 ** 2 + (span - 30e-9)) / span
    assert values["pcal_dbm"] == pytest.approx(measure.dbm(0.2) + 10 * math.log10(mean), abs=0.02)
    assert values["pulse_vs_cw_db"] == pytest.approx(values["pcal_dbm"] - measure.dbm(0.21), abs=0.02)


def test_pulse_against_the_trial_that_last_ran_the_final_code():
    # bit 0 is tried at code 7 and dropped, so code 6 last ran in the third trial
    plot = _channel_plot(trials=(8, 4, 6, 7), final_code=6, trial_amplitudes={6: 0.22, 7: 0.25})
    values = channel.figures(plot)
    assert values["code"] == 6 and values["trial_code"] == 6
    assert values["pulse_vs_cw_db"] == pytest.approx(20 * math.log10(0.2 / 0.22), abs=0.02)


def test_channel_fails_where_no_trial_ran_the_final_code():
    with pytest.raises(measure.MeasureError):
        channel.figures(_channel_plot(trials=(8, 4, 2, 1), final_code=0))


@pytest.mark.parametrize("slots_on", [(), (1, 3)])
def test_channel_fails_with_no_right_pulse(slots_on):
    with pytest.raises(measure.MeasureError):
        channel.figures(_channel_plot(slots_on=slots_on))


# PULSE, AVERAGE, STANDBY, QUIET, WAKEUP

def test_pulse_energy_and_idle_power():
    t = _grid(1.0e-6, 100e-12)
    on = (t >= 300e-9) & (t < 466.7e-9)
    rf = np.where(on, _sine(t, 0.3), 0.0)
    # 1 mA of stage current while on and 2 uA idle, from 1.2 V
    stage = np.where(on, -1e-3, 0.0)
    plot = {"time": t, "v(bias_on)": np.full_like(t, VDD), "v(xcore.xanalog.on)": _logic(t, [(300e-9, 466.7e-9)]),
            "v(rf_out)": rf, "v(xcore.xanalog.xdriver.in)": np.full_like(t, 0.6),
            "v(xcore.xanalog.xdriver.rep)": np.full_like(t, 0.61),
            "i(vdd)": np.full_like(t, -2e-6), "i(vpa)": stage}
    values = pulse.figures(plot)
    assert values["idle_uw"] == pytest.approx(2.4, rel=1e-3)
    assert values["energy_pj"] == pytest.approx(1.2e-3 * 166.7e-9 * 1e12, rel=1e-2)
    assert values["hold_error_mv"] == pytest.approx(10.0, abs=0.1)
    assert values["t_settle_ns"] < 2.0


def test_average_supply_power_follows_the_pulses():
    # 3 mA while a '1' is sent and 0.1 mA otherwise, from 1.2 V: two of four bit periods carry a
    # pulse of half a period each, so the mean is 0.1 + 2.9 / 4 mA
    t = _grid(2.0e-6, 100e-12)
    bits = [(0.5e-6 + k * 333.3e-9, 0.5e-6 + k * 333.3e-9 + 166.7e-9) for k in range(4)]
    ones = _logic(t, [bits[0], bits[2]]) / VDD
    plot = {"time": t, "v(en)": _logic(t, [(50e-9, 2e-6)]), "v(ready)": _logic(t, [(400e-9, 2e-6)]),
            "v(bit_clk)": _logic(t, bits), "v(rf_out)": _sine(t, 0.3) * ones,
            "i(vdd)": np.full_like(t, -0.1e-3), "i(vpa)": -2.9e-3 * ones}
    expected = VDD * (0.1 + 2.9 * 166.7 / 333.3 / 2) * 1e-3
    assert average.figures(plot)["psup_mw"] == pytest.approx(expected * 1e3, rel=2e-3)


def test_average_supply_power_sign():
    t = _grid(2.0e-6, 100e-12)
    bits = [(0.5e-6 + k * 333e-9, 0.5e-6 + k * 333e-9 + 166.7e-9) for k in range(4)]
    plot = {"time": t, "v(en)": _logic(t, [(50e-9, 2e-6)]), "v(ready)": _logic(t, [(400e-9, 2e-6)]),
            "v(bit_clk)": _logic(t, bits), "v(rf_out)": _sine(t, 0.3),
            "i(vdd)": np.full_like(t, -0.5e-3), "i(vpa)": np.full_like(t, -0.25e-3)}
    assert average.figures(plot)["psup_mw"] == pytest.approx(0.9, rel=1e-3)
    plot["i(vpa)"] = -plot["i(vpa)"]
    assert average.figures(plot)["psup_mw"] == pytest.approx(0.3, rel=1e-3)


def test_standby_current_adds_core_and_logic():
    t = _grid(1.2e-6, 1e-9)
    clock = _logic(t, [(20e-9 + k * 166.7e-9, 103e-9 + k * 166.7e-9) for k in range(8)])
    plot = {"time": t, "v(ref_clk)": clock, "i(vdd)": np.full_like(t, -0.3e-6),
            "i(vpa)": np.full_like(t, -0.1e-6), "i(vlogic)": np.full_like(t, -0.2e-6)}
    values = standby.figures(plot)
    assert values["ioff_ua"] == pytest.approx(0.6, rel=1e-6)
    assert values["logic_ua"] == pytest.approx(0.2, rel=1e-6)


def test_pulse_energy_net_of_a_large_idle_power():
    # 100 uW idle and 1 mA of stage current while on, so a wrong sign on the idle correction moves
    # the energy by about 37 pJ
    t = _grid(1.0e-6, 100e-12)
    on = (t >= 300e-9) & (t < 466.7e-9)
    plot = {"time": t, "v(bias_on)": np.full_like(t, VDD), "v(xcore.xanalog.on)": _logic(t, [(300e-9, 466.7e-9)]),
            "v(rf_out)": np.where(on, _sine(t, 0.3), 0.0), "v(xcore.xanalog.xdriver.in)": np.full_like(t, 0.6),
            "v(xcore.xanalog.xdriver.rep)": np.full_like(t, 0.6),
            "i(vdd)": np.full_like(t, -100e-6 / VDD), "i(vpa)": np.where(on, -1e-3, 0.0)}
    values = pulse.figures(plot)
    assert values["idle_uw"] == pytest.approx(100.0, rel=1e-3)
    assert values["energy_pj"] == pytest.approx(1.2e-3 * 166.7e-9 * 1e12, rel=2e-3)


def test_standby_current_after_the_start_up():
    # 50 uA for the first 400 ns while the bias and the logic come up, then 0.6 uA
    t = _grid(1.2e-6, 1e-9)
    clock = _logic(t, [(20e-9 + k * 166.7e-9, 103e-9 + k * 166.7e-9) for k in range(8)])
    start_up = np.where(t < 400e-9, -50e-6, 0.0)
    plot = {"time": t, "v(ref_clk)": clock, "i(vdd)": -0.3e-6 + start_up,
            "i(vpa)": np.full_like(t, -0.1e-6), "i(vlogic)": np.full_like(t, -0.2e-6)}
    assert standby.figures(plot)["ioff_ua"] == pytest.approx(0.6, rel=1e-6)


def test_quiet_counts_power_at_any_frequency():
    t = _grid(220e-9)
    plot = {"time": t, "v(rf_out)": 0.01 * np.sin(2 * math.pi * 2.5e9 * t)}
    assert quiet.figures(plot)["pout_dbm"] == pytest.approx(measure.dbm(0.01), abs=0.05)


@pytest.mark.parametrize("slow", ["low", "high"])
def test_wakeup_takes_the_slower_rail(slow):
    t = _grid(320e-9)
    plot = {"time": t, "v(on_low)": _logic(t, [(50e-9, 320e-9)])}
    for rail in ("low", "high"):
        start = 50e-9 + (60e-9 if rail == slow else 10e-9)
        plot[f"v(rf_out_{rail})"] = np.where(t >= start, _sine(t, 0.3), 0.0)
    values = wakeup.figures(plot)
    assert values["t_wake_ns"] == pytest.approx(61.0, abs=1.2)
    assert values[f"t_wake_{slow}_ns"] == values["t_wake_ns"]
