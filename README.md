# HARKO

HARKO is a 922 MHz return-to-zero on-off-keying power amplifier macro for a sub-GHz ISM radio SoC, on
IHP SG13G2. It gives -1 dBm or more at full code into a 50 ohm antenna port, its supply power follows the data
rate because every '1' is one fixed-energy pulse of one reference period, and it sets its own output
power by a successive-approximation search at each wake-up. Every analog block is a hand-written SPICE
subcircuit of kit devices, and the calibration logic is synthesisable SystemVerilog that runs inside
ngspice through d_cosim.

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

Figures from `signoff run signoff/harko.toml` in `.ci/run` on a clean clone of commit 224fd89. The
driver and the stage are drawn and simulated from their extracted netlists in every bench that
holds them, and every other block is schematic with junction areas and estimated wire loads. The
typical value is at tt, the worst is over the corners that the row names (tt, slow and fast unless
said).

| Row | Figure | Limit | Typical | Worst (corner) | View, status |
|---|---|---|---|---|---|
| pout_code15 | output power at code 15, always on | at least -1 dBm | 2.36 dBm | -0.21 dBm (slow) | extracted, met |
| drain_efficiency | output power over the stage's supply power, code 15 | at least 20 % | 35.0 % | 29.9 % (slow) | extracted, met |
| rating_lv | largest voltage across any LV device, codes 15 and 1, turn-off included | at most 1.5 V | 1.31 V | 1.43 V (fast) | extracted, met |
| rating_hv, rating_hv_soa | largest voltage across any HV device | at most 3.3 V and 3.0 V | 2.27 V | 2.51 V (fast) | extracted, met |
| power_span | code 15 over code 1 | at least 18 dB | 21.7 dB | 21.7 dB (tt) | extracted, met |
| channel_typical, channel | bits of 1010 at 3 Mb/s sent wrongly after calibration | 0 | 0 | 0 | extracted, met |
| calibrated_power | power after calibration to -4 dBm | -5.5 to -2.5 dBm | -4.33 dBm | -4.58 dBm (fast), -3.94 dBm (slow) | extracted, met |
| enable_to_pulse, enable_margin | enable to the first pulse | at most 2000 ns, and 1833 ns to keep one period clear | 1687 ns | 1695 ns (fast) | extracted, met |
| calibrated_power_mismatch | the search alone (calib bench), 20 mismatch samples at tt | -5.5 to -2.5 dBm | | -4.58 to -3.27 dBm | extracted, met |
| calibrated_power_mismatch_slow | the same at slow | -5.5 to -2.5 dBm | | -4.05 to -3.40 dBm | extracted, met |
| calibrated_power_mismatch_fast | the same at fast | -5.5 to -2.5 dBm | | -4.66 to -3.39 dBm | extracted, met |
| detector_trip | rf_out amplitude at the trip | 212.4 to 220 mV | 214.5 mV | 214.5 mV (tt), 216.8 mV (slow) | extracted, met |
| detector_ripple, detector_settle_up, detector_settle_down | detector ripple at the trip, settling after a code step | at most 2 mV, 80 ns, 250 ns | 0.90 mV, 59.5 ns, 206.1 ns | 1.29 mV (fast), 61.9 ns (slow), 211.4 ns (fast) | extracted, met |
| comparator_offset | offset sigma, 200 samples | at most 2 mV | 1.61 mV | | schematic, met |
| comparator_decision | decision time at 1 mV | at most 10 ns | | 5.19 ns (slow) | schematic, met |
| code_step | power step between the codes around -4 dBm | at most 1.4 dB | 1.24 dB (codes 6 and 7) | 1.26 dB (fast) | extracted, met |
| average_power_3m | supply power at 3 Mb/s, 1010, code 15, tt | at most 2 mW | 1.50 mW | | extracted, met |
| driver_startup | dead bias node to 1 dB of settled power | at most 150 ns | 19.9 ns | 29.7 ns (fast) | extracted, met |
| pulse_startup | pulse edge to 1 dB of settled power after a long gap | at most 30 ns | 14.8 ns | 27.0 ns (fast) | extracted, met |
| driver_stability, driver_stability_cold | output power on, kicked, no carrier, supplies and grounds through bonds | at most -40 dBm | -151.7 dBm | -147.6 dBm (fast); -178.9 dBm at fast, -40 C | extracted, met |
| bypass_first_pulse | first pulse after a bypass wake-up, to 1 dB | at most 30 ns | 15.7 ns | | extracted, met |
| vcasc_startup | en with a dead reservoir to vcasc settled | at most 150 ns | 41.2 ns | 56.4 ns (fast) | extracted, met |
| vcasc_recovery | vcasc off its level 20 ns after a pulse start | at most 0.5 % | 3.15 % | 7.19 % (fast); 0.11 % at slow | extracted, missed (pending) |
| vcasc_ringing | crossings of the level after a pulse start | at most 1 | 1 | 1 (tt) | extracted, met |
| divider_ratios, divider_ratios_fast_low | wrong period, width or first pulse over the four ratios | 0 | 0 | 0, also at fast with 1.08 V | schematic, met |
| envelope_rise (stretch) | envelope 10-90 % rise | at most 10 ns | 5.1 ns | 6.6 ns (slow) | extracted, met |
| standby_current (stretch) | supply current with enable low, fast, 85 C | at most 2 uA | | 1.10 uA (fast) | schematic, met |
| rate_scaling, model_agreement | from the model | | | | pending: no model |
| logic_bench, logic_unknowns, flow_violations, flow_slack | the logic's bench and its flow | | | | pending: not built |

The drawn cells' own configurations signed off with SIGNOFF PASS in the same `.ci/run`: DRC clean,
LVS matched, both planted faults caught (the layout fault, and the casc_bias fault with code-15
power of the drawn stage at -44.3 to -45.1 dBm), driver_startup of the drawn driver and code-15
power of the drawn stage met. Areas: pa_driver 2729.5 um2, pa_stage 9848.6 um2 (`doc/layout.rst`).

Other figures of the same run: 1023 pJ a pulse and 14.6 uW idle at tt (pulse bench, 10.9 to 16.9 uW
over the corners), 0.60 mW of driver power while on at tt (carrier bench), casc_bias at 301 to
319 uA while the stage is on and 9.1 to 10.5 uA between pulses (vcasc bench). The channel kept
code 6 at tt and fast and 9 at slow. Every row still open is listed in `signoff/pending`, which
CI prints.

The crossings of process, supply, temperature and passives that the three corners leave out are
in `doc/crossings.rst`: code-15 power at ss, 1.08 V, 85 C (-1.59 dBm) misses there and is pending,
and the detector bench gives no figure at that corner.

![Output power against code](doc/power_vs_code.png)

Output power against code (`doc/power_vs_code.png`) is from `make code-sweep` on a clean clone of
commit d605542 (224fd89 changed only the detector's replica), with the drawn driver and stage extracted: code 15 gives -0.2, 2.4 and 2.4 dBm at
slow, tt and fast, and -4 dBm falls between codes 6 and 7 at tt and fast and between 8 and 9 at slow.

![Channel at tt](doc/channel_tt.png)

The channel plot (`doc/channel_tt.png`) is the channel run at tt of the same `.ci/run` of commit
224fd89, drawn by `python -m harko.plot_channel build/signoff/harko/spec/channel/tt
doc/channel_tt.png` (`make channel` runs the bench and draws it). Each pulse at tt starts 1.8 dB
above its settled level and is within 1 dB 20 ns after the edge; at fast it starts 3.1 dB high
(pending `pulse_start_overshoot`).

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help`).
`signoff run signoff/harko.toml` runs every bench of the configuration at the corners and mismatch
samples that its rows name, and holds each figure to the specification's locked rows
(`signoff/harko.limits.toml`, an unchanged copy of the locked file). Only a last line of
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Running it

The design machine must have ngspice 45, Icarus Verilog 13, the IHP SG13G2 kit under `$PDK_ROOT`,
`signoff`, GNU make and Python 3.11. Two commands do all set-up on a fresh machine (they make a virtual
environment in `build/venv` with the packages of `requirements.txt`):

| Command | What it does |
|---|---|
| `make channel` | The main job: the whole channel at the typical corner (wake-up, calibration to -4 dBm, 1010 at 3 Mb/s), then `doc/channel_tt.png` with the envelope, the code steps and the comparator's decisions |
| `make test` | The tests: the measurement scripts against signals with known answers and a truncated raw file, and the calibration logic's self-checking Icarus bench |

| `make layout` | The drawn driver and stage from their Magic scripts into `build/layout/`, and `make layout-plots` the two pictures in `doc/` |
| `make code-sweep` | Output power against code at the three corners (`doc/power_vs_code.png`), outside CI |
| `make crossings` | Each block's shortest bench at the five crossing corners of `signoff/crossings/harko.toml`, outside CI |

`make signoff` runs the whole sign-off, and `.ci/run` does what CI does: it runs the models
configuration on every core, with the two drawn cells' configurations beside it on two more jobs.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one block a file: `tspc_dff`, `rz_divider`, `pa_driver`, `pa_unit`, `pa_stage`, `casc_bias`, `pa_match`, `pa_inductor`, `cal_bias`, `peak_detector`, `replica`, `strongarm`, `harko_analog` (the core without its divider) and `harko_core` |
| `layout/` | the Magic Tcl scripts of the drawn driver and stage, and the KLayout scripts for the resistor layers and the plots |
| `rtl/` | `harko_cal.sv`, the calibration logic |
| `benches/` | ngspice decks, one a bench, the d_cosim wrapper of the logic and the bench's data source |
| `harko/` | the measurements (raw-file reader, carrier power, efficiency, envelope edges, energy, supply power) and the post scripts of the benches |
| `signoff/` | the configuration, the locked rows and the pending list |
| `tests/` | pytest tests, the logic's Icarus bench, self-made inputs in `tests/cases/` |
| `doc/` | the design review, design failures, the cascode bias, calibration and layout notes, and bench times |

## Bench times

From `.ci/run` on a clean clone of commit d605542 on the design machine, 8 cores, the models
configuration on all eight and the drawn cells' configurations beside it on two jobs each, every
run on one thread (printed by `python3 -m harko.bench_times`). Two scratch simulations of the
crossings ran beside it for its first 4 and 6 minutes; nothing else did. The `.ci/run` of
commit 224fd89 took 66.8 minutes (sign-off 3976 s, 489 CPU-minutes) with up to four scratch
simulations beside it, so its times are not in this table. The `.ci/run` of commit 3e83e78, with
nothing beside it, took 53.5 minutes (sign-off 3186 s). The sign-off took 3432 s and the whole `.ci/run` 57.6 minutes, so CI's aim of 30 minutes is
not met: one channel run alone takes 28 to 31 minutes (open item `ci_time`).

| Bench | Runs | Simulated time | Wall time a run (s) | All runs (CPU-min) |
|---|---|---|---|---|
| average | 1 | 2400 ns | 661 | 11.0 |
| calib | 60 | 90 + 163 + 40 ns | 97 to 239 | 127.5 |
| carrier | 3 | 300 ns | 484 to 596 | 26.6 |
| channel | 3 | 2900 ns | 1658 to 1872 | 88.5 |
| code_step | 3 | 50 ns a code | 151 to 254 | 10.6 |
| comparator | 3 | 2090 ns | 35 to 40 | 1.9 |
| comparator_offset | 200 | 10 ns | 3 to 6 | 12.9 |
| detector | 3 | 2415 ns | 506 to 576 | 27.4 |
| divider | 4 | 3900 ns | 177 to 268 | 13.8 |
| pulse | 3 | 1750 ns | 374 to 488 | 21.6 |
| quiet | 4 | 200 ns | 124 to 145 | 8.8 |
| standby | 1 | 1200 ns | 432 | 7.2 |
| vcasc | 3 | 1800 ns | 740 to 792 | 38.1 |
| vcasc_start | 3 | 200 ns | 73 to 77 | 3.8 |
| wakeup | 3 | 200 ns | 182 to 192 | 9.4 |
| all | 297 | | | 409.1 |

The 409 CPU-minutes over 8 cores are 51 minutes at best, so a sign-off under 30 minutes needs
fewer CPU-minutes as well as a shorter channel run. The channel bench is the longest run, so its
time-out is raised to 90 minutes in `signoff/harko.toml`.

## Packages

The measurements read ngspice's raw files with a short reader of their own (`harko/rawfile.py`), which
rejects a truncated or garbled file, instead of a registry package.
