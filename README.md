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

## Results

Figures from `signoff run signoff/harko.toml` in `.ci/run` on a clean clone of commit 3dc84af, all on the
schematic. The typical value is at tt, the worst is over the corners that the row names (tt, slow and
fast unless said).

| Row | Figure | Limit | Typical | Worst (corner) | Status |
|---|---|---|---|---|---|
| pout_code15 | output power at code 15, always on | at least -1 dBm | 3.47 dBm | -0.31 dBm (slow) | met, schematic |
| drain_efficiency | output power over the stage's supply power, code 15 | at least 20 % | 40.9 % | 30.4 % (slow) | met, schematic |
| rating_lv | largest voltage across any LV device, codes 15 and 1, turn-off included | at most 1.5 V | 1.26 V | 1.39 V (fast) | met |
| rating_hv | largest voltage across any HV cascode | at most 3.3 V | 2.37 V | 2.78 V (fast) | met |
| power_span | code 15 over code 1, tt | at least 18 dB | 21.0 dB | | met, schematic |
| channel_typical | bits of 1010 at 3 Mb/s sent wrongly after calibration, tt | 0 | 0 | | met |
| channel | the same at every corner | 0 | 0 | 0 | met |
| enable_to_pulse | enable to the first pulse within 1 dB of its power | at most 2000 ns | 1840 ns | 1843 ns (slow) | met |
| calibrated_power | power after calibration to -4 dBm | -5.5 to -2.5 dBm | -3.95 dBm | -5.24 dBm (slow) | met |
| calibrated_power_mismatch | the search alone (calib bench), 20 mismatch samples at tt | -5.5 to -2.5 dBm | | -4.21 to -4.01 dBm | met |
| average_power_3m | supply power at 3 Mb/s, 1010, code 15, tt | at most 2 mW | 1.47 mW | | met |
| divider_ratios | wrong ratios of 2, 4, 8, 20 | 0 | 0 | 0 | met |
| driver_stability | output power on, kicked, no carrier | at most -40 dBm | -277 dBm | -242 dBm (slow) | met |
| driver_startup | dead bias node to 1 dB of settled power | at most 150 ns | 8.0 ns | 16.6 ns (slow) | met |
| pulse_startup | pulse edge to 1 dB of settled power after a long gap | at most 30 ns | 6.2 ns | 11.0 ns (slow) | met |
| rate_scaling | power at 0.3 Mb/s over that at 3 Mb/s, from the model | at most 13 % | | | pending: no model |
| model_agreement | model's code-15 power less the transistors' | within 0.5 dB | | | pending: no model |
| logic_bench, logic_unknowns | the logic's bench around the model, reset test | 0 | | | pending: not built |
| flow_violations, flow_slack | harko_cal through the OpenROAD flow | 0, at least 0 ns | | | pending: not built |
| envelope_rise (stretch) | envelope 10-90 % rise | at most 10 ns | 3.2 ns | 5.1 ns (slow) | met |
| standby_current (stretch) | supply current with enable low, fast, 85 C | at most 2 uA | | 0.64 uA (fast) | met |

The project's own rows hold the review's cases:

| Row | Figure | Limit | Worst (corner) | Status |
|---|---|---|---|---|
| comparator_hold | decisions at 0.5 mV that are wrong or lost in reset | 0 | 0 | met |
| detector_ripple | ripple on the detector's hold node | at most 2 mV | 1.12 mV (fast) | met |
| detector_settle_down | settling after the amplitude falls from 0.37 to 0.20 V | at most 250 ns | 206 ns (tt) | met |
| detector_settle_up | settling after the amplitude rises from 0.20 to 0.37 V | at most 80 ns | 61 ns (slow) | met |
| bypass_first_pulse | first pulse after a wake-up in bypass, to 1 dB of its power | at most 30 ns | 7.0 ns (tt) | met |
| calibrated_power_mismatch_fast | the search alone, 20 mismatch samples at fast | -5.5 to -2.5 dBm | -5.28 to -2.94 dBm (fast) | met |

Other figures of the same run: 972 pJ a pulse and 1.46 uW idle at tt (pulse bench), 0.47 mW of driver
power while on at tt (carrier bench). Output power against code at the three corners is in
`doc/power_vs_code.png` (`make code-sweep`, outside CI).

![Channel at tt](doc/channel_tt.png)

The channel at tt (`doc/channel_tt.png`, from the channel run at tt of commit 3dc84af): en rises 2 ns after a
reference edge, the search settles for one period, tries 1000, 0100, 0110 and 0101, and keeps code 5.
The first pulse then follows one period after ready, and the pattern 1010 is sent at 3 Mb/s.

Every figure above is from the schematic with junction areas and estimated wire loads. No block is drawn
yet, so nothing is extracted. The rows that the specification sets on the extracted layout (code-15
power, efficiency, span) are open until then, and so are the model, the logic bench, the flow and the
planted faults. All of them are listed in `signoff/pending`, which CI prints.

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

`make signoff` runs the whole sign-off, and `.ci/run` does what CI does.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one block a file: `tspc_dff`, `rz_divider`, `pa_driver`, `pa_unit`, `pa_stage`, `pa_match`, `pa_inductor`, `cal_bias`, `peak_detector`, `replica`, `strongarm`, `harko_analog` (the core without its divider) and `harko_core` |
| `rtl/` | `harko_cal.sv`, the calibration logic |
| `benches/` | ngspice decks, one a bench, the d_cosim wrapper of the logic and the bench's data source |
| `harko/` | the measurements (raw-file reader, carrier power, efficiency, envelope edges, energy, supply power) and the post scripts of the benches |
| `signoff/` | the configuration, the locked rows and the pending list |
| `tests/` | pytest tests, the logic's Icarus bench, self-made inputs in `tests/cases/` |
| `doc/` | the design review, design failures and the calibration notes |

## Bench times

From `.ci/run` on a clean clone of commit 3dc84af on the design machine, 8 cores with every run on
one thread (printed by `python3 -m harko.bench_times`). The whole sign-off took 889 s. The calib bench
runs its 105 ns transient once for each of four decisions and then the 40 ns one, for 20 samples at tt
and 20 at fast.

| Bench | Runs | Simulated time | Wall time a run (s) | All runs (CPU-min) |
|---|---|---|---|---|
| average | 1 | 2400 ns | 260 | 4.3 |
| calib | 40 | 105 + 40 ns | 30 to 33 | 20.8 |
| carrier | 3 | 70 ns | 18 | 0.9 |
| channel | 3 | 3100 ns | 704 to 888 | 38.8 |
| comparator | 3 | 1423 ns | 21 | 1.1 |
| detector | 3 | 1081 ns | 31 | 1.6 |
| divider | 3 | 3900 ns | 73 to 108 | 4.4 |
| pulse | 3 | 1750 ns | 163 to 233 | 9.4 |
| quiet | 3 | 200 ns | 15 to 16 | 0.8 |
| standby | 1 | 1200 ns | 82 | 1.4 |
| wakeup | 3 | 300 ns | 69 to 72 | 3.5 |
| all | 66 | | | 86.9 |

The CI machine ran the benches that finished about four times slower than this (average bench
1516 s in CI on commit 0490992, 364 s here for the same deck in the run of commit f3fbe38). The channel bench is the longest run, so its time-out
is raised to 90 minutes in `signoff/harko.toml`. CI's aim of 30 minutes is not met (open item
`ci_time`).

## Packages

The measurements read ngspice's raw files with a short reader of their own (`harko/rawfile.py`), which
rejects a truncated or garbled file, instead of a registry package.
