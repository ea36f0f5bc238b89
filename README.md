# HARKO

HARKO is a 922 MHz return-to-zero on-off-keying power amplifier macro for a sub-GHz ISM radio SoC, on
IHP SG13G2. It gives up to 0 dBm and more into a 50 ohm antenna port, its supply power follows the data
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
                                                                 C2
 rf_out --Cac--[peak_detector]--sdet--+                           |
 vcal_cm ---rhigh--^                  +--[strongarm + NOR latch]--comp_out--> [harko_cal]
 vcal_ref ----[replica]--------srep---+     ^ comp_clk          code, cal_on, bias_on, div_run, comp_gate, ready
```

## Results

RESULTS_TABLE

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
| `cells/` | one block a file: `tspc_dff`, `rz_divider`, `pa_driver`, `pa_unit`, `pa_stage`, `pa_match`, `pa_inductor`, `cal_bias`, `peak_detector`, `replica`, `strongarm`, `harko_core` |
| `rtl/` | `harko_cal.sv`, the calibration logic |
| `benches/` | ngspice decks, one a bench, the d_cosim wrapper of the logic and the bench's data source |
| `harko/` | the measurements (raw-file reader, carrier power, efficiency, envelope edges, energy, supply power) and the post scripts of the benches |
| `signoff/` | the configuration, the locked rows and the pending list |
| `tests/` | pytest tests, the logic's Icarus bench, self-made inputs in `tests/cases/` |
| `doc/` | the design review, design failures and the calibration notes |

## Bench times

BENCH_TIMES

## Packages

The measurements read ngspice's raw files with a short reader of their own (`harko/rawfile.py`), which
rejects a truncated or garbled file, instead of a registry package.
