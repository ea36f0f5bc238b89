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

Figures from `signoff run signoff/harko.toml` in `.ci/run` on a clean clone of commit 96d2380. The
driver and the stage are drawn and simulated from their extracted netlists in every bench that
holds them, and every other block is schematic with junction areas and estimated wire loads. The
typical value is at tt, the worst is over the corners that the row names (tt, slow and fast unless
said).

| Row | Figure | Limit | Typical | Worst (corner) | View, status |
|---|---|---|---|---|---|
| pout_code15 | output power at code 15, always on | at least -1 dBm | 3.06 dBm | -0.46 dBm (slow) | extracted, met |
| drain_efficiency | output power over the stage's supply power, code 15 | at least 20 % | 37.8 % | 29.0 % (slow) | extracted, met |
| rating_lv | largest voltage across any LV device, codes 15 and 1, turn-off included | at most 1.5 V | 1.31 V | 1.43 V (fast) | extracted, met |
| rating_hv, rating_hv_soa | largest voltage across any HV device | at most 3.3 V and 3.0 V | 2.30 V | 2.59 V (fast) | extracted, met |
| power_span | code 15 over code 1 | at least 18 dB | 21.4 dB | 21.4 dB (tt) | extracted, met |
| channel_typical, channel | bits of 1010 at 3 Mb/s sent wrongly after calibration | 0 | 0 | 0 | extracted, met |
| calibrated_power | power after calibration to -4 dBm | -5.5 to -2.5 dBm | -3.29 dBm | -3.40 dBm (slow), -3.25 dBm (fast) | extracted, met |
| enable_to_pulse, enable_margin | enable to the first pulse | at most 2000 ns, and 1833 ns to keep one period clear | 1671 ns | 1696 ns (fast) | extracted, met |
| calibrated_power_mismatch | the search alone (calib bench), 20 mismatch samples at tt | -5.5 to -2.5 dBm | | -4.72 to -3.15 dBm | extracted, met |
| calibrated_power_mismatch_slow | the same at slow | -5.5 to -2.5 dBm | | -3.66 to -3.13 dBm | extracted, met |
| calibrated_power_mismatch_fast | the same at fast | -5.5 to -2.5 dBm | | -4.64 to -3.31 dBm | extracted, met |
| detector_trip | rf_out amplitude at the trip | 212.4 to 220 mV | 217.1 mV | 219.3 mV (slow) | extracted, met |
| code_step | power step between the codes around -4 dBm | at most 1.4 dB | 1.47 dB (codes 5 and 6) | 1.51 dB (fast); 0.80 dB at slow | extracted, missed (pending) |
| average_power_3m | supply power at 3 Mb/s, 1010, code 15, tt | at most 2 mW | 1.61 mW | | extracted, met |
| driver_startup | dead bias node to 1 dB of settled power | at most 150 ns | 17.7 ns | 25.2 ns (slow) | extracted, met |
| pulse_startup | pulse edge to 1 dB of settled power after a long gap | at most 30 ns | 6.1 ns | 19.4 ns (fast) | extracted, met |
| driver_stability | output power on, kicked, no carrier | at most -40 dBm | -136 dBm | -125 dBm (fast) | extracted, met |
| bypass_first_pulse | first pulse after a bypass wake-up, to 1 dB | at most 30 ns | 7.1 ns | | extracted, met |
| envelope_rise (stretch) | envelope 10-90 % rise | at most 10 ns | 5.8 ns | 9.9 ns (slow) | extracted, met |
| standby_current (stretch) | supply current with enable low, fast, 85 C | at most 2 uA | | 1.08 uA (fast) | schematic, met |
| rate_scaling, model_agreement | from the model | | | | pending: no model |
| logic_bench, logic_unknowns, flow_violations, flow_slack | the logic's bench and its flow | | | | pending: not built |

The drawn cells' own configurations signed off with SIGNOFF PASS in the same `.ci/run`: DRC clean,
LVS matched, the planted layout fault caught, driver_startup of the drawn driver 4.8 to 15.4 ns and
code-15 power of the drawn stage -0.46 dBm at worst. Areas: pa_driver 2729.5 um2, pa_stage
9848.6 um2 (`doc/layout.rst`).

Other figures of the same run: 1097 pJ a pulse and 14.6 uW idle at tt (pulse bench, 10.9 to 16.8 uW
over the corners), 0.61 mW of driver power while on at tt (carrier bench). The channel at tt kept
code 6. From the vcasc bench: start-up from en 24.9 to 61.8 ns (vcasc_startup, met), at most one crossing
after a pulse start (vcasc_ringing, met), and vcasc 2.52 % (tt) and 6.82 % (fast) off 20 ns after a
pulse start against 0.5 % (vcasc_recovery, open). Every row still open is listed in `signoff/pending`,
which CI prints.

![Channel at tt](doc/channel_tt.png)

The channel plot (`doc/channel_tt.png`) is from the channel run at tt of commit 3dc84af, on the
schematic, and has not been redrawn since.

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

From `.ci/run` on a clean clone of commit 96d2380 on the design machine, 8 cores, the models
configuration on six of them and the drawn cells' configurations on the other two, every run on one
thread (printed by `python3 -m harko.bench_times`). The table was read while the vcasc runs were still
going. Runs took two to three times longer than the same decks alone
(`doc/bench_times.rst`). The sign-off took 6118 s, so CI's aim of 30 minutes is not met (open item `ci_time`).

| Bench | Runs | Simulated time | Wall time a run (s) | All runs (CPU-min) |
|---|---|---|---|---|
| average | 1 | 2400 ns | 1054 | 17.6 |
| calib | 60 | 90 + 163 + 40 ns | 35 to 216 | 176.4 |
| carrier | 3 | 300 ns | 665 to 747 | 35.9 |
| channel | 3 | 2900 ns | 2501 to 2637 | 127.4 |
| comparator | 3 | 2090 ns | 50 to 59 | 2.7 |
| comparator_offset | 200 | 10 ns | 4 to 8 | 18.1 |
| detector | 3 | 2415 ns | 732 to 826 | 39.4 |
| divider | 3 | 3900 ns | 165 to 220 | 9.2 |
| pulse | 3 | 1750 ns | 633 to 724 | 33.2 |
| quiet | 3 | 200 ns | 188 to 191 | 9.5 |
| standby | 1 | 1200 ns | 620 | 10.3 |
| wakeup | 3 | 200 ns | 307 to 336 | 15.9 |

The channel bench is the longest run, so its time-out is raised to 90 minutes in
`signoff/harko.toml`.

## Packages

The measurements read ngspice's raw files with a short reader of their own (`harko/rawfile.py`), which
rejects a truncated or garbled file, instead of a registry package.
