HARKO datasheet
===============

HARKO is a 922 MHz return-to-zero on-off-keying power amplifier macro on IHP SG13G2 for a sub-GHz
ISM radio SoC. It drives a 50 ohm antenna port from the SoC's own carrier. Every data '1' is one
pulse of one reference period (166.7 ns), so the supply power follows the data rate. At each
wake-up the macro runs a 4-bit successive-approximation search that sets its output power to a
target given by two reference voltages.

Block diagram
-------------

::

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
   vcal_ref ----[replica]--------srep---+     ^ comp_clk     code, cal_on, bias_on, div_run, comp_clk, ready

The analog core (``cells/harko_core.spice``) holds the divider, the driver, the switching stage
with its cascode bias, the match, and the calibration path (peak detector, replica, StrongARM
comparator). The calibration logic ``harko_cal`` (``rtl/harko_cal.sv``) is synthesised with
sg13g2_stdcell and sequences the wake-up, the search and the start of the data.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - 1.08 to 1.32 V: driver, divider, calibration, casc_bias, gate drivers, harko_cal
   * - vdd_pa
     - supply
     - the stage's drain supply, through the off-core inductor
   * - vss
     - ground
     - ground of everything but the stage
   * - vss_pa
     - ground
     - ground of the stage, its gate drivers and the match, on a pad and bond of its own
   * - rf_in
     - input
     - 922 MHz carrier, 0.4 V amplitude from 50 ohm, AC coupled inside
   * - rf_out
     - output
     - antenna port, 50 ohm
   * - drain
     - pad
     - the stage's drain, to the off-core inductor
   * - ref_clk
     - input
     - 6 MHz reference
   * - rst_n
     - input
     - asynchronous reset of harko_cal, from the SoC's power-on reset
   * - en
     - input
     - wake-up request, asynchronous, synchronised by two flip-flops
   * - data
     - input
     - NRZ data, launched on the falling edge of bit_clk. The divider retimes it on each falling
       reference edge, so it must not change from half a reference period before bit_clk rises
       until half a period after.
   * - rate[1:0]
     - input
     - 00, 01, 10, 11 for 3, 1.5, 0.75 and 0.3 Mb/s (the reference divided by 2, 4, 8 and 20)
   * - bit_clk
     - output
     - bit clock for the data source, high in the first reference period of each bit
   * - bypass, code_in[3:0]
     - input
     - fixed code, no search
   * - vcal_cm, vcal_ref
     - input
     - calibration references (see below)
   * - ready
     - output
     - calibration done, data may start

rate may change while the divider runs. From 16 reference periods after the change (21 if the
two bits straddle a reference edge and pass through a third rate) the divider gives exactly one
pulse per bit of the new rate. Pulses before that may be spaced wrongly, so data should be held low
across a change.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
   * - vdd, vdd_pa
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
   * - Carrier at rf_in
     -
     - 922 MHz, 0.4 V from 50 ohm
     -
   * - Reference ref_clk
     -
     - 6 MHz
     -
   * - Load at rf_out
     -
     - 50 ohm
     -

Use
---

After rst_n, the macro rests with en low and draws about a microamp. When en rises, harko_cal
switches on the driver's bias hold and the calibration carrier at code 1000 and decides the four
bits against the detector, one each reference period after one settle cycle, with an extra settle
cycle before bit 2. At the edge that decides bit 0 the calibration turns off, ready and div_run
rise, and the first data pulse can start one reference period later. en low returns the macro to
idle and keeps nothing, so every wake-up searches again. With bypass high the search is skipped and
code_in is used.

The target is set by two reference voltages. vcal_ref - vcal_cm is the target's carrier amplitude
into 50 ohm, and vcal_cm is 0.35 V:

.. list-table::
   :header-rows: 1

   * - Target
     - vcal_ref - vcal_cm
     - vcal_ref
   * - -10 dBm
     - 0.0999 V
     - 0.4499 V
   * - -7 dBm
     - 0.1411 V
     - 0.4911 V
   * - -4 dBm
     - 0.1995 V
     - 0.5495 V
   * - -1 dBm
     - 0.2818 V
     - 0.6318 V

The search keeps the largest code whose output stays under the detector's trip. The trip sits
about 0.7 dB over the target amplitude (detector_trip row), which centres the result between two
codes. All transistor benches calibrate to -4 dBm. The other targets are served by the model only.

Results
-------

Every figure below is from ``signoff run signoff/harko.toml`` in ``.ci/run`` on a clean clone of
commit e1e2da9 with an empty HOME, the model's figures included. The corners are tt (27 C, 1.2 V), slow (ss, 1.08 V, -40 C,
passives wcs) and fast (ff, 1.32 V, 85 C, passives bcs). Min and max are over the three corners
unless a row names its own. The driver and the stage are simulated from their own capacitance
extraction in every transistor bench (the extracted view). Every other block is schematic.

.. list-table::
   :header-rows: 1
   :widths: 34 12 10 10 10 12 12

   * - Figure
     - Limit
     - Min
     - Typ
     - Max
     - Unit
     - View
   * - Output power, code 15, always on
     - >= -1
     - 1.38
     - 2.51
     - 2.51
     - dBm
     - extracted
   * - Drain efficiency, code 15
     - >= 20
     - 28.6
     - 35.8
     - 36.1
     - %
     - extracted
   * - Power span, code 1 to 15
     - >= 18
     -
     - 21.5
     -
     - dB
     - extracted
   * - Driver power while on
     -
     - 0.47
     - 0.61
     - 0.82
     - mW
     - extracted
   * - Largest LV and HV device voltage
     - 1.5, 3.0
     -
     - 1.31, 2.18
     - 1.43, 2.25
     - V
     - extracted
   * - Enable to first pulse
     - <= 2000
     - 1670.4
     - 1672.5
     - 1677.8
     - ns
     - extracted, logic in d_cosim
   * - Power after calibration to -4 dBm (channel)
     - -5.5 to -2.5
     - -4.17
     - -4.03
     - -3.82
     - dBm
     - extracted
   * - Calibrated code (channel)
     -
     - 6
     - 6
     - 7 (slow, fast)
     -
     - extracted
   * - Pulse mean over the continuous wave
     - -0.1 to 0.1
     - -0.038
     - 0.043
     - 0.078
     - dB
     - extracted
   * - Power after calibration, 20 mismatch samples at each corner
     - -5.5 to -2.5
     - -4.84 (tt)
     -
     - -3.13 (slow)
     - dBm
     - extracted, mismatch samples
   * - Power after a second wake-up
     - -5.5 to -2.5
     - -4.19
     - -4.08
     - -3.85
     - dBm
     - extracted
   * - Detector trip at -4 dBm
     - 212.4 to 220
     - 215.0
     - 215.3
     - 219.0
     - mV
     - extracted
   * - Comparator offset sigma, 200 samples at tt (0.30 V), 50 at slow (0.23 V) and fast (0.38 V)
     - <= 2
     - 1.12
     - 1.12
     - 1.59
     - mV
     - schematic, mismatch samples
   * - Comparator decision at 1 mV
     - <= 10
     - 3.37
     - 4.42
     - 6.50
     - ns
     - schematic
   * - Energy of one pulse, code 15, after a long gap
     -
     - 741
     - 1011
     - 1151
     - pJ
     - extracted
   * - Idle power between pulses, en high (pulse bench)
     -
     - 10.9
     - 14.6
     - 16.9
     - uW
     - extracted
   * - Average supply power, 3 Mb/s, 1010, code 15
     - <= 2
     -
     - 1.48
     -
     - mW
     - extracted
   * - Envelope rise, 10 to 90 %
     - <= 10
     - 4.58
     - 5.79
     - 9.37
     - ns
     - extracted
   * - Supply current with en low, fast, 85 C
     - <= 2
     -
     -
     - 1.30
     - uA
     - schematic core and synthesised logic
   * - vcasc 20 ns after a pulse start
     - <= 0.5
     - 0.053
     - 0.061
     - 0.70
     - %
     - extracted, missed (pending)
   * - 0.3 Mb/s over 3 Mb/s, 1010, code 15
     - <= 13
     - 10.88
     - 10.88
     - 11.14
     - %
     - model
   * - The same at the calibrated code
     -
     - 11.52
     - 11.62
     - 11.86
     - %
     - model
   * - Model code-15 power less the transistors'
     - -0.5 to 0.5
     - 0.04
     - 0.24
     - 0.24
     - dB
     - model
   * - Supply power, 400 random bits, -4 dBm, at 3, 1.5, 0.75, 0.3 Mb/s
     -
     - 631, 327, 177, 77
     - 801, 416, 226, 98
     - 1056, 550, 300, 132
     - uW
     - model
   * - Power after calibration to -10, -7, -4 dBm
     -
     - -11.03, -6.90, -4.27
     - -9.69, -7.34, -4.09
     - -10.73, -8.34, -3.81
     - dBm
     - model
   * - Logic bench failures, reset-test unknown outputs
     - 0, 0
     -
     - 0 of 3656 checks, 0 of 250 samples
     -
     -
     - RTL in the model
   * - Flow violations (routing DRC, DRC, antennas), worst slack
     - 0, >= 0
     -
     - 0, 0.116
     -
     - ns
     - harko_cal, routed

In the two model rows with four and three figures, the Min, Typ and Max columns hold the slow, tt
and fast corners in that order. The model's power after calibration
reads a continuous wave, as the calibration's trials do. At -4 dBm the model ends on codes 6, 7
and 7 at tt, slow and fast, the same codes as the transistor channel.

The flow's KLayout DRC also finds 13 whole-die density and fill errors, which are printed apart
(``drc_density``) and stay open until the macro sits in a chip with its fill (pending
``flow_density``).

.. image:: datasheet/power_vs_code.png

Output power against code: transistors at codes 1 and 15 from the carrier bench and at codes 3 to
11 from the detector bench's staircase, and the model's fit from codes 1 and 8.

.. image:: datasheet/calibration.png

The calibration sequence of the channel at tt: envelope, code and the comparator's decisions.

.. image:: datasheet/pulse.png

A data pulse's envelope after a gap of 1.16 us, code 15 (pulse bench). Each pulse settles within
1 dB in 6.4 to 12.0 ns of its edge (design review D1 for the overshoot that it had before).

.. image:: datasheet/supply_vs_rate.png

Supply power against data rate: the model at each corner, with random data after calibration to
-4 dBm and with 1010 at code 15, and the transistors' average bench at tt.

The plots are drawn by ``python3 -m harko.plot_datasheet build/signoff/harko/spec doc/datasheet``
from the runs named above.

Model
-----

The real-number model (``model/harko_model.sv``) runs the RTL of harko_cal itself around the
following equations, with every parameter taken at the corner from the transistors by the model
bench (``harko/model.py``, decks ``benches/model_*.sp``, the driver and the stage extracted):

- Output amplitude at code c: A(c) = a c / (c + h), with a and h fitted to the amplitudes at codes
  1 and 8 (r = A8/A1, h = 8 (r - 1)/(8 - r), a = A1 (1 + h)). Output power is A^2/100 W.
- Supply energy of a pulse E(c), linear between codes 1, the calibrated code and 15, each read
  from one pulse of one reference period over the idle power after it, as the pulse bench reads it.
- Idle power with en high: the analog core between pulses, plus the divider running and the
  synthesised harko_cal in RUN (``benches/model_idle.sp``).
- The comparator decides that the output is above the target when A(code) > g A_target +
  offset / k, where g is the detector's trip over the target amplitude at -4 dBm, k the detector's
  gain and offset the input offset of one fixed-seed mismatch sample of the comparator at the
  detector's common mode at that corner. The comparator reads no carrier until the detector has
  settled after cal_on (t_wake).

The divider's ring is modelled stage by stage with its correction terms, so that a rate change
settles in the model as it does in the transistors.

The model bench prints ``ratio_pct`` (the supply power at 0.3 Mb/s over that at 3 Mb/s, 1010,
code 15, as the specification's 3 Mb/s average) and ``agree_db`` (the fit's code-15 power less the
extracted transistors' code-15 power from the same run), and as figures without rows the supply
power at each rate with 400 bits of fixed-seed random data after calibration to -4 dBm, the same
ratio at the calibrated code, and the power and code after calibration to -10, -7 and -4 dBm.

The detector's trip in the model is read with an ideal sine on rf_out
(``benches/model_detector.sp``). It lies about 3 mV under the detector bench's figure, which is read
on the stage's own output with its harmonics.

Logic and flow
--------------

harko_cal has a self-checking Icarus testbench around the model (``model/logic_tb.sv``):
calibration to -10, -7, -4 and -1 dBm and to targets where every comparison is high or low, a
detector that wakes after the first strobe, bypass with several codes, en dropped in the middle of
the search and raised again, a rate change between bursts, the pulse width and spacing, the supply
energy over whole slots, and the clock gate stopped while idle and in RUN. A reset test
(``model/reset_tb.sv``) drives every input unknown during reset and counts any unknown output
afterwards. ``python3 -m harko.logic`` runs both.

``python3 -m harko.flow`` runs harko_cal through the kit's stock OpenROAD flow
(``flow/config.mk``, ``flow/constraint.sdc``) to a routed and filled layout, and reads the routing,
DRC and antenna counts from the flow's reports and the setup and hold slack from OpenSTA at the
slow and fast Liberty corners with a 5 % derate. The same synthesis (``make logic``) gives the
SPICE netlist of kit cells that the standby bench and the model's idle deck simulate.

Integration
-----------

- The tank inductor is off the drawn core: 10.5 nH with Q 15 at 922 MHz between vdd_pa and the
  drain pad (``cells/pa_inductor.spice``), tuned with the drain's layout loads at cap wcs.
- The drain pad swings above vdd_pa, to about twice the supply (the HV cascodes see up to 2.5 V at
  fast, carrier bench), so its ESD must not be a diode to vdd. It needs a clamp rated for that
  swing, for example stacked diodes to vdd_pa or an HV-rated clamp to vss_pa. rf_out swings about
  0.42 V either side of ground at code 15, so a single diode to ground at rf_out would start to
  conduct near its peak at hot corners; a stacked pair is safer there too.
- vss and vss_pa must be on separate pads and bonds, joined on chip by anti-parallel ESD diodes,
  because thin gate oxides (drv, on and the code lines into the stage) sit across the split.
- The drawn cells and their areas (``doc/layout.rst``): pa_driver 2730 um2, pa_stage 9688 um2.
  harko_cal takes 87 standard cells on a 110 um x 110 um die in its own flow run.

.. image:: layout_pa_driver.png
   :width: 45 %

.. image:: layout_pa_stage.png
   :width: 45 %
