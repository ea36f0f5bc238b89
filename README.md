# HARKO

HARKO is a 922 MHz return-to-zero on-off-keying power amplifier macro for a sub-GHz ISM radio SoC, on
IHP SG13G2. It gives -1 dBm or more at full code into a 50 ohm antenna port, its supply power follows the data
rate because every '1' is one fixed-energy pulse of one reference period, and it sets its own output
power by a successive-approximation search at each wake-up. Every analog block is a hand-written SPICE
subcircuit of kit devices, and the calibration logic is synthesisable SystemVerilog that runs inside
ngspice through d_cosim. The datasheet is `doc/datasheet.rst`.

```
 rf_in --Cc--[pa_driver]--drv--> 15 LV switch gates -------------+
 (50 ohm)        ^ on   ^ bias_on                                 |
                 |                   vdd_pa --[pa_inductor, off-core]-- drain
 ref_clk --[rz_divider]--pulse--+-- OR --> on                     |  [pa_stage: 8:4:2:1 units,
 rate[1:0] --^   ^ data         |    ^                            |   LV switch under HV cascode,
                 |  div_run     |    cal_on                       |   casc[k] = on AND code[k]]
                 +--> bit_clk                                    C1 [pa_match]
 code[3:0] ---------------------------------------------> casc    +---- rf_out (50 ohm antenna)
                                                          ^ vcasc C2
 en, on ------[casc_bias: replica unit, reservoir]--------+       |
 rf_out --Cac--[peak_detector]--sdet--+                           |
 vcal_cm ---rhigh--^                  +--[strongarm + NOR latch]--comp_out--> [harko_cal]
 vcal_ref ----[replica]--------srep---+     ^ comp_clk          code, cal_on, bias_on, div_run, comp_clk, ready
```

## Supplies and grounds

| Port | Use |
|---|---|
| vdd | driver, divider, calibration, casc_bias and the stage's cascode gate drivers |
| vdd_pa | the stage's drain supply through the off-core `pa_inductor` |
| vss | ground of the driver, casc_bias, the detector, the replica, the comparator and the divider |
| vss_pa | ground of the switching stage, its gate drivers and the match, on a pad and bond of its own |

The two grounds must not share a bond. With one ground pad the stage's current lifted the driver's
ground, and the driver oscillated at 1.1 GHz with no carrier at ff, 1.32 V, -40 C
(`doc/failures.rst`). The SoC must join vss and vss_pa with anti-parallel ESD diodes, because thin
gate oxides (drv, on and the code lines into the stage) sit across the split. Both drawn cells tie
the substrate to their own ground, so the substrate joins the two grounds through its resistance.
The quiet bench stayed stable with 10 ohm between them and with the two bonds coupled at k = 0.5
(`doc/crossings.rst`).

## Results

Figures from `signoff run signoff/harko.toml` in `.ci/run` on a clean clone of commit e1e2da9, with
an empty HOME. The driver and the stage are drawn and simulated from the project's own
capacitance extraction (`layout/extract.tcl`, parallel fingers merged) in every bench that holds
them, with the array's drain and ground paths carried as 0.11 and 0.1 ohm. Every other block is
schematic with junction areas and estimated wire loads. The typical value is at tt, the worst is
over the corners that the row names (tt, slow and fast unless said).

| Row | Figure | Limit | Typical | Worst (corner) | View, status |
|---|---|---|---|---|---|
| pout_code15 | output power at code 15, always on | at least -1 dBm | 2.51 dBm | 1.38 dBm (slow) | extracted, met |
| drain_efficiency | output power over the stage's supply power, code 15 | at least 20 % | 35.8 % | 28.6 % (fast) | extracted, met |
| rating_lv | largest voltage across any LV device, codes 15 and 1, turn-off included | at most 1.5 V | 1.31 V | 1.43 V (fast) | extracted, met |
| rating_hv, rating_hv_soa | largest voltage across any HV device | at most 3.3 V and 3.0 V | 2.18 V | 2.25 V (fast) | extracted, met |
| power_span | code 15 over code 1 | at least 18 dB | 21.5 dB | 21.5 dB (tt) | extracted, met |
| channel_typical, channel | bits of 1010 at 3 Mb/s sent wrongly after calibration | 0 | 0 | 0 | extracted, met |
| calibrated_power | mean power over each data pulse from 10 ns after its bit_clk edge, after calibration to -4 dBm | -5.5 to -2.5 dBm | -4.03 dBm | -4.17 dBm (slow), -3.82 dBm (fast) | extracted, met |
| pulse_vs_cw | that mean over the settled power of the trial that last ran the final code | -0.1 to 0.1 dB | +0.043 dB | +0.078 dB (fast), -0.038 dB (slow) | extracted, met |
| enable_to_pulse, enable_margin | enable to the first pulse | at most 2000 ns, and 1833 ns to keep one period clear | 1673 ns | 1678 ns (slow) | extracted, met |
| calibrated_power_mismatch | the search alone (calib bench), 20 mismatch samples at tt | -5.5 to -2.5 dBm | | -4.84 to -3.43 dBm | extracted, met |
| calibrated_power_mismatch_slow | the same at slow | -5.5 to -2.5 dBm | | -4.36 to -3.13 dBm | extracted, met |
| calibrated_power_mismatch_fast | the same at fast | -5.5 to -2.5 dBm | | -4.47 to -3.46 dBm | extracted, met |
| calibrated_power_rewake | the search from a second wake-up, hold nodes left at 0.65 V | -5.5 to -2.5 dBm | -4.08 dBm | -4.19 dBm (slow), -3.85 dBm (fast) | extracted, met |
| detector_trip | rf_out amplitude at the trip | 212.4 to 220 mV | 215.3 mV | 219.0 mV (slow) | extracted, met |
| detector_ripple, detector_settle_up, detector_settle_down | detector ripple at the trip, settling after a code step | at most 2 mV, 80 ns, 250 ns | 1.44 mV, 60.5 ns, 218.0 ns | 1.92 mV (fast), 69.4 ns (slow), 221.1 ns (fast) | extracted, met |
| comparator_offset, comparator_offset_slow, comparator_offset_fast | offset sigma at the trip's common mode, 200 samples at tt (0.30 V), 50 at slow (0.23 V) and fast (0.38 V) | at most 2 mV | 1.12 mV | 1.59 mV (fast), 1.25 mV (slow) | schematic, met |
| comparator_decision | decision time at 1 mV | at most 10 ns | 4.42 ns | 6.50 ns (slow) | schematic, met |
| code_step | power step between the codes around -4 dBm | at most 1.4 dB | 1.23 dB | 1.23 dB (tt) | extracted, met |
| average_power_3m | supply power at 3 Mb/s, 1010, code 15, tt | at most 2 mW | 1.48 mW | | extracted, met |
| driver_startup | dead bias node to 1 dB of settled power | at most 150 ns | 13.4 ns | 20.8 ns (slow) | extracted, met |
| pulse_startup | pulse edge to 1 dB of settled power after a long gap | at most 30 ns | 7.2 ns | 12.0 ns (slow) | extracted, met |
| driver_stability, driver_stability_cold | output power on, kicked, no carrier, supplies and grounds through bonds | at most -40 dBm | -145.7 dBm | -121.2 dBm (slow); -165.5 dBm at fast, -40 C | extracted, met |
| bypass_first_pulse | first pulse after a bypass wake-up, to 1 dB | at most 30 ns | 8.1 ns | | extracted, met |
| vcasc_startup | en with a dead reservoir to vcasc settled | at most 150 ns | 40.1 ns | 52.1 ns (fast) | extracted, met |
| vcasc_recovery | vcasc off its level 20 ns after a pulse start | at most 0.5 % | 0.061 % | 0.70 % (slow); 0.053 % at fast | extracted, missed (pending) |
| vcasc_ringing | crossings of the level after a pulse start | at most 1 | 1 | 1 (tt, fast) | extracted, met |
| comparator_hold | decisions lost before the logic reads them | 0 | 0 | 0 | schematic, met |
| divider_ratios, divider_ratios_fast_low | wrong period, width or first pulse over the four ratios | 0 | 0 | 0, also at fast with 1.08 V | schematic, met |
| divider_rate_change | wrong or missing pulses, and periods with the ring outside the new cycle, after a rate change while running | 0 | 0 | 0 | schematic, met |
| envelope_rise (stretch) | envelope 10-90 % rise | at most 10 ns | 5.8 ns | 9.4 ns (slow) | extracted, met |
| standby_current (stretch) | supply current with enable low, fast, 85 C | at most 2 uA | | 1.30 uA (fast) | schematic core, synthesised harko_cal, met |
| rate_scaling | supply power at 0.3 Mb/s over 3 Mb/s, 1010, code 15 | at most 13 % | 10.88 % | 11.14 % (fast) | model, met |
| model_agreement | the model's code-15 power less the extracted transistors' | -0.5 to 0.5 dB | +0.24 dB | +0.24 dB (tt) | model, met |
| logic_bench, logic_unknowns | failed checks of the logic bench around the model, unknown outputs after reset | 0, 0 | 0 of 3656, 0 of 250 samples | | RTL, met |
| flow_violations, flow_slack | routing DRC, DRC and antennas of routed harko_cal, worst setup or hold slack at slow and fast with 5 % derate | 0, at least 0 ns | 0, 0.116 ns | | stock OpenROAD flow, met |

signoff prints "met on the schematic" for the rows of this configuration of kind models; the
drawn cells in those benches are the extracted netlists, as its notes on the other cells show.
The mismatch rows are a new draw: each merged instance takes one mismatch draw for its fingers
together (`doc/layout.rst`).

The flow's 13 whole-die density and fill errors are printed apart and are not in the violations
count (pending `flow_density`). The models configuration's two planted faults were run in the same
`.ci/run`: the logic fault (bit 1 of the search on the wrong comparator sense) was caught by
logic_bench with 46 failures, and the casc_bias fault (its run gate on en) by rate_scaling at 21.1
to 34.4 %. That run's last line for the models configuration was SIGNOFF OPEN, with only
vcasc_recovery at slow open.

The drawn cells' own configurations signed off with SIGNOFF PASS in the same `.ci/run`: DRC clean,
LVS matched, both planted faults caught (the layout fault, and the casc_bias fault on code-15
power of the drawn stage), driver_startup of the drawn driver and code-15 power of the drawn stage
met. Areas: pa_driver 2729.5 um2, pa_stage 9687.7 um2 (`doc/layout.rst`).

Other figures of the same runs: the model takes 984, 721 and 1139 pJ a code-15 pulse and 14.5, 10.8 and
22.0 uW of idle power at tt, slow and fast, the divider and the synthesised logic in RUN being 0.9,
0.6 and 6.2 uW of it, and calibrates to -9.7, -7.3 and -4.1 dBm at tt for targets of -10, -7 and
-4 dBm (`doc/datasheet.rst`). The pulse bench gives 1011 pJ a pulse and 14.6 uW idle at tt (10.9 to 16.9 uW
over the corners), 0.61 mW of driver power while on at tt (carrier bench), casc_bias at 136 to
434 uA while the stage is on and 9.1 to 10.5 uA between pulses (vcasc bench). The channel kept
code 6 at tt and 7 at slow and fast. Every row still open is listed in `signoff/pending`, which
CI prints.

The crossings of process, supply, temperature and passives that the three corners leave out are
in `doc/crossings.rst`, run on earlier commits (named there): code-15 power at ss, 1.08 V, 85 C
is -0.47 dBm with the bleeder in casc_bias, and the detector's trip there is 217.5 mV. Both were
read again on commit 33d5137 (-0.47 dBm and 217.6 mV, `signoff sim signoff/crossings/harko.toml
carrier --corner slow_hot` and the same with `detector`), where the detector's ripple at that corner is 2.12 mV against
2 mV and is pending (`crossing_slow_hot_ripple`).

![Output power against code](doc/datasheet/power_vs_code.png)

Output power against code (`doc/datasheet/power_vs_code.png`) is drawn by
`python3 -m harko.plot_datasheet` from the carrier, detector and model runs of the `.ci/run` of
e1e2da9. The older sweep of every code, `doc/power_vs_code.png`, is from `make code-sweep` on a
clean clone of commit d605542, before the stage's ground and drain moved to the top metals.

![Channel at tt](doc/channel_tt.png)

The channel plot (`doc/channel_tt.png`) is the channel run at tt of the `.ci/run` of commit
e1e2da9 (the datasheet's `doc/datasheet/calibration.png` is the same plot), drawn by `python -m
harko.plot_channel build/signoff/harko/spec/channel/tt doc/channel_tt.png` (`make channel` runs
the bench and draws it). Each data pulse settles within about 7 ns of its edge, and the mean over
the pulse is 0.043 dB over the calibration's continuous wave at tt and 0.078 dB at fast.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help`).
`signoff run signoff/harko.toml` runs every bench of the configuration at the corners and mismatch
samples that its rows name, and holds each figure to the specification's locked rows
(`signoff/harko.limits.toml`, an unchanged copy of the locked file). Only a last line of
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Running it

The design machine must have ngspice 45, Icarus Verilog 13, the IHP SG13G2 kit under `$PDK_ROOT`,
`signoff`, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (platform ihp-sg13g2),
GNU make and Python 3.11. Two commands do all set-up on a fresh machine (they make a virtual
environment in `build/venv` with the packages of `requirements.txt`):

| Command | What it does |
|---|---|
| `make channel` | The main job: the whole channel at the typical corner (wake-up, calibration to -4 dBm, 1010 at 3 Mb/s), then `doc/channel_tt.png` with the envelope, the code steps and the comparator's decisions |
| `make test` | The tests: the measurement scripts against signals with known answers and truncated or garbled raw files, the one-line mutations of `tests/mutations/` (each must fail a test), and the calibration logic's self-checking Icarus bench |
| `make layout` | The drawn driver and stage from their Magic scripts into `build/layout/`, then their capacitance extraction with parallel fingers merged (`layout/extract.tcl`), which every configuration simulates; `make layout-plots` draws the two pictures in `doc/` |
| `make logic` | harko_cal synthesised with sg13g2_stdcell into `build/logic/`, as Verilog and as the SPICE netlist that the standby bench and the model simulate (part of `make all`) |
| `python3 -m harko.logic` | The logic bench around the model and the reset test, in Icarus (about a second) |
| `make code-sweep` | Output power against code at the three corners (`doc/power_vs_code.png`), outside CI |
| `make crossings` | Each block's shortest bench at the five crossing corners of `signoff/crossings/harko.toml`, outside CI |

`make signoff` runs the whole sign-off, and `.ci/run` does what CI does: it runs the models
configuration on every core, with the two drawn cells' configurations beside it on two more jobs.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one block a file: `tspc_dff`, `tspc_dff_and` (the AND-input flip-flop of the ring), `rz_divider`, `pa_driver`, `pa_unit`, `pa_stage`, `casc_bias`, `pa_match`, `pa_inductor`, `cal_bias`, `peak_detector`, `replica`, `strongarm`, `harko_analog` (the core without its divider) and `harko_core` |
| `layout/` | the Magic Tcl scripts of the drawn driver and stage, and the KLayout scripts for the resistor layers and the plots |
| `rtl/` | `harko_cal.sv`, the calibration logic |
| `model/` | the real-number model around harko_cal, its top for the model bench, the logic bench and the reset test |
| `flow/` | the OpenROAD flow's configuration and constraints of harko_cal, and its synthesis to SPICE |
| `benches/` | ngspice decks, one a bench, the d_cosim wrapper of the logic and the bench's data source |
| `harko/` | the measurements (raw-file reader, carrier power, efficiency, envelope edges, energy, supply power), the post scripts of the benches, and the model, logic and flow command benches |
| `signoff/` | the configuration, the locked rows and the pending list |
| `tests/` | pytest tests, the logic's Icarus bench, self-made inputs in `tests/cases/` |
| `doc/` | the datasheet, the design review, design failures, the cascode bias, calibration and layout notes, and bench times |

## Bench times

From `.ci/run` on a clean clone of commit 167c739 on the design machine, 8 cores, with an empty
HOME: the models configuration on all eight cores and the drawn cells' configurations beside it on
two jobs each, every ngspice run on one thread (printed by `python3 -m harko.bench_times`). It
exited 0 and took 37.4 minutes, the sign-off 2200 s. Every figure of the models configuration was
the same as in the run of e1e2da9 that the results above come from. The models configuration's
runs add up to 225.2 CPU-minutes, its planted faults (the model bench at three corners and the
logic bench) to 13.1 more and the drawn cells' runs to about 5, about 243 in all, over CI's aim of
30 minutes and the budget of 200 (pending `ci_time`).

| Bench | Runs | Simulated time | Wall time a run (s) | All runs (CPU-min) |
|---|---|---|---|---|
| average | 1 | 2400 ns | 350 to 350 | 5.8 |
| calib | 63 | set in the run + set in the run + 40 ns | 45 to 130 | 65.0 |
| carrier | 3 | 300 ns | 143 to 144 | 7.2 |
| channel | 3 | 2900 ns | 823 to 1229 | 48.2 |
| code_step | 3 | 50 ns | 54 to 71 | 3.0 |
| comparator | 3 | 2090 ns | 31 to 33 | 1.6 |
| comparator_offset | 300 | 10 ns + 41 ns | 3 to 6 | 17.5 |
| detector | 3 | 2415 ns | 223 to 242 | 11.7 |
| divider | 4 | 3900 ns | 156 to 308 | 13.3 |
| flow | 1 | command | 89 to 89 | 1.5 |
| logic | 1 | command | 0 to 0 | 0.0 |
| model | 3 | command | 182 to 432 | 13.3 |
| pulse | 3 | 1750 ns | 215 to 314 | 12.5 |
| quiet | 4 | 200 ns | 44 to 46 | 3.0 |
| standby | 1 | 1200 ns | 349 to 349 | 5.8 |
| vcasc | 3 | 1800 ns | 225 to 235 | 11.6 |
| vcasc_start | 3 | 200 ns | 23 to 25 | 1.2 |
| wakeup | 3 | 200 ns | 55 to 63 | 3.0 |
| all | 405 | | | 225.2 |

In the run of e1e2da9 the calib bench took 268.8 CPU-minutes (63.6 minutes for the whole
`.ci/run`), because the comparator's wider input pair had not brought its losing output to the
rail 10 ns after the strobe, so every decision ran on to the read. The bench now stops 20 ns after
the strobe, and calib took 65.0 CPU-minutes here (`doc/calibration.rst`, `doc/bench_times.rst`).

## Packages

The measurements read ngspice's raw files with a short reader of their own (`harko/rawfile.py`), which
rejects a truncated or garbled file, instead of a registry package.
