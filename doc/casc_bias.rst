Cascode bias
============

``casc_bias`` sets vcasc, the high level of the cascode gates casc[3:0], so that each unit carries
the current of a replica unit fed from a reference current. The unit current then no longer follows
the HV cascode's threshold, which moved it 2.6 times from slow to fast when the gates swung to vdd.
At the slow corner the loop runs out of pull-up and vcasc settles at 1.031 V, 49 mV under vdd
(vcasc_start bench, ``.ci/run`` of commit d605542), and the units are sized for vcasc near vdd there.

Design
------

The cell has five parts:

- A Vgs/R reference: the gate-source voltage of a 2u/2u LV NMOS across an rppd resistor, about
  4.5 uA at tt. It runs while en is high.
- Gated mirrors that feed the replica (14 times the reference) and the sense_ref diode. They are
  switched at their drains while the rest of the cell sleeps.
- The replica: one finger of the unit (3 um HV cascode over a 1 um LV switch that is on), with
  its gate at vcasc. Its drain (sense) rises when it draws less than the reference.
- A common-source stage (Xcs) that drives a PMOS mirror (a 48u diode into a 144u pass) into vcasc,
  against a fixed bleeder. Xcs is matched to the sense_ref diode, and a 40 kohm resistor ties sense to sense_ref,
  so the only high-impedance node of the loop is vcasc itself.
- A reservoir of 16 thick-oxide MOS gates on vcasc, about 16 pF.

The cell runs while ``run = on OR start`` is high, where start is a window of 180 to 400 ns after
en rises (rhigh and 2 pF). casc_bias takes en itself, without the synchroniser, so the window
charges the reservoir before the first comparison and before the first pulse of a bypass wake-up.
In calibration cal_on raises on as well, so the cell runs throughout the search.

The stage's enable port takes on in ``harko_analog``, so casc[k] is ``on AND code[k]`` and every
pulse switches the cascode gates between 0 and vcasc. Each pulse start takes about 1.3 pC from
vcasc (15 HV gates at about 1 V), which is 8 % of the 16 pF reservoir. Restoring that to 0.5 % in
20 ns needs an output conductance of about 5 mS, or a reservoir of several hundred pF, and this
cell does not have it (open items below).

The per-group hold capacitors shrink from 3.75 pF to 0.94 pF, because the inverter PMOS of each
gate driver (16, 8, 4 and 2 um) ties casc[k] to the reservoir at 922 MHz.

Reference current
-----------------

A reference that is flat over the corners is what makes the unit current flat. Three were
compared from device simulations at the three corners (operating points of the diode and of
rppd alone, combined by hand):

.. list-table:: Reference current against tt
   :header-rows: 1

   * - Reference
     - slow
     - fast
   * - rppd from vdd into an LV diode (20 uA at tt)
     - -24 %
     - +29 %
   * - Vgs/R, LV NMOS at 4.5 uA in 2u/2u (chosen)
     - -1 %
     - -6 %
   * - Vgs/R near the diode's zero-temperature point (40 uA in 2u/2u)
     - -8 %
     - +10 %

At this density the threshold's fall with temperature and with the ff corner tracks the rppd
corners, which move the resistor by +9 % at slow and -9 % at fast. The loop has a dead state, so a
weak start-up (about 1 uA, off once x rises) and a 0.15 pF kick from en start it within 30 ns
at every corner.

Results
-------

Carrier bench in ``.ci/run`` of commit d605542 (the drawn driver and stage extracted, this cell
on its schematic):

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - tt
     - fast
   * - Output power, code 15 (dBm)
     - -0.21
     - 2.36
     - 2.37
   * - Output power, code 1 (dBm)
     - -22.04
     - -19.35
     - -19.77
   * - Drain efficiency, code 15 (%)
     - 29.9
     - 35.0
     - 30.1
   * - Largest LV pair voltage (V)
     - 1.22
     - 1.31
     - 1.43
   * - Largest HV pair voltage (V)
     - 1.78
     - 2.27
     - 2.51

The vcasc bench of the same run: vcasc at 1.031, 1.048 and 0.989 V at slow, tt and fast, 301 to
319 uA drawn while the stage is on and 9.1 to 10.5 uA between pulses.

Attempts on start-up and pulse-start recovery
---------------------------------------------

Two rows on vcasc come from the plan: start-up from a dead reservoir within 150 ns of en
(vcasc_startup), and vcasc within 0.5 % of its continuous-wave value 20 ns after a pulse start
(vcasc_recovery). Both are run by the vcasc bench, with the drawn stage and driver extracted.

1. This cell, started from bias_on (sign-off of commit 9e7c038): 302.6 ns at tt and 6.83 % at fast.
   The loop restarts from a collapsed sense node at every pulse and overshoots by about 2.5 % at tt.
   The cell now takes en in place of bias_on, as the plan asks, which starts it before the
   synchroniser. At fast that gives 61.8 ns of start-up from en and still 6.82 % 20 ns after a
   pulse start (``signoff sim signoff/harko.toml vcasc --corner fast``, working tree with the
   resized driver).
2. A sample-and-hold cell (``signoff sim signoff/harko.toml vcasc --corner C``, C = tt, slow, fast,
   on the working tree of that attempt): the replica, diode-connected at 16 times the reference, is
   sampled onto a 2 pF thick-oxide hold node about 40 ns into each pulse, and a symmetrical OTA
   with its own resistor bias sources and sinks 16 times its error current into vcasc. Start-up was
   82 to 98 ns and recovery 0.03 to 0.05 %, with no ringing, and the cell drew only leakage between
   pulses. But its follower settled 38 to 56 mV under the hold node, and the replica's mirror kept
   the hold node 80 mV under vdd at slow, so vcasc at code 15 was 0.943, 0.967 and 0.927 V at slow,
   tt and fast against 1.081 V at tt here. In the carrier bench (``signoff sim signoff/harko.toml
   carrier --corner tt,slow,fast`` on that tree) code-15 power fell to -4.49 dBm at slow, -0.23 dBm
   at tt and 0.48 dBm at fast, drain efficiency to 17.6 % at slow, and an LV device of its
   follower bias saw 1.62 V at a turn-off at fast. Three rows of the specification failed, so the
   cell was not kept.
3. The same cell with a 128u pass and a long sink mirror cut the follower's offset from 48 to 32 mV
   at tt, but the pass gate slowed the loop: 0.73 % at tt and 3.08 % at slow 20 ns after a pulse
   start, with 1.6 % and 3.4 % of overshoot (vcasc bench at tt and slow on that tree).

The second attempt shows that a follower restores the charge in time. What it lacks is a level
that reaches vdd at slow and carries no systematic offset, for example a follower whose pass is
the replica's own mirror, or a trim of the hold level against the replica. Until then both rows
stay open with the figures of this cell.

Start-up bench
--------------

The vcasc_startup row is read from its own short bench, ``benches/vcasc_start.sp``: the first
200 ns of the vcasc bench (dead reservoir, en at 20 ns, the driver's bias_on at 200 ns, the stage
off). Run at the three corners (``signoff sim signoff/harko.toml vcasc_start --corner
tt,slow,fast``, working tree of this change) it gives 48.8, 24.9 and 61.8 ns at tt, slow and fast,
the same as the vcasc bench of the sign-off of commit 96d2380, in about 2.5 minutes a run instead of
17 to 20. The vcasc bench keeps recovery and ringing. With the replica at 14 times the bench gives
41.2, 16.3 and 56.4 ns (``.ci/run`` of commit d605542, 73 to 77 s a run).

Two slips were tried on copies of the cell against this bench (same command, patched copy):

- The start-up kick on en instead of en_b: vcasc did not settle in the start window at tt and slow,
  so the post stopped with an error instead of a figure, and 106.3 ns at fast.
- The kick ten times smaller (1u by 1u): 102.0, 103.0 and 91.1 ns at tt, slow and fast, still
  within the row, because the weak start-up then starts the reference alone.

Neither fails the row with a figure, so neither is the planted fault (the sign-off counts an error
as no catch). The planted fault of the cell is described below.

Planted fault
-------------

``tests/faults/replica_gate_on_vdd.patch`` ties the gate of the replica's cascode to vdd instead of
vcasc, a one-net slip that opens the loop. The replica then draws a fixed current, so at tt and fast
sense falls, the pass turns off and the bleeder pulls vcasc down. The fault is entered in
``signoff/pa_stage.toml`` against its code-15 row, whose bench (the code-15 chain, 51 ns) is the
shortest that carries casc_bias.

Code step: attempts
-------------------

The code_step row (at most 1.4 dB between the codes around -4 dBm) missed at tt and fast in the
sign-off of commit 96d2380 (1.47 and 1.51 dB, codes 5 and 6), because code-15 power there is 3.1 to
3.4 dBm and -4 dBm falls low in the code range, where a step is large.

1. Replica current 12 times the reference instead of 16 (``Xrep_src`` 12u), on a copy of the tree
   (``signoff sim signoff/harko.toml code_step --corner tt,slow,fast`` and the same for carrier):
   code_step 1.09, 0.73 and 1.12 dB at tt, slow and fast (codes 7 and 8 at tt and fast), and
   code-15 power 1.21, -1.29 and 1.11 dBm, a spread of 2.5 dB. But code-15 power at slow fell from
   -0.46 to -1.29 dBm, under the -1 dBm of pout_code15, so the loop is not at its top at slow and
   the replica's ratio moves slow as well. Not kept.

At 12 times the loop regulates at slow (slow power fell with the ratio), and at the same replica
current the stage gives 2.5 dB less at slow than at tt.

2. The loop's nodes first. A copy of the code_step bench held code 15 and saved vcasc, sense,
   sense_ref, the pass gate pa and the pass's drain (scratch copy, ``signoff sim
   signoff/harko.toml code_step --corner C`` for C = slow, tt, fast, extracted driver and stage).
   With 16 times and the 48u pass, slow gave -0.45 dBm with vcasc at 1.025 V, sense 253 mV over
   sense_ref and pa at 0.325 V: the pass was fully on and still dropped 47 mV, so at slow the loop
   was at its top. At tt and fast it regulated (3.07 and 3.35 dBm, sense within 50 mV of
   sense_ref). Variants on the same copy, code-15 power at slow, tt and fast in dBm:

   .. list-table::
      :header-rows: 1

      * - Variant
        - slow
        - tt
        - fast
      * - 16 times, 48u pass and 16u diode (the cell before)
        - -0.45
        - 3.07
        - 3.35
      * - 16 times, 144u pass, 16u diode
        - 0.73
        - 3.68
        - 4.78
      * - 16 times, 144u pass, 48u diode
        - 0.16
        - 3.15
        - 3.34
      * - the same with Xcs and the sense_ref diode at 8u
        - 0.56
        - 3.43
        - 4.15
      * - 14 times, 48u pass and 16u diode
        - -0.74
        - 2.32
        - 2.38
      * - 14 times, 144u pass, 48u diode (kept)
        - -0.20
        - 2.36
        - 2.36

   A wider pass alone gives nine times Xcs's current at balance, so at tt and fast sense must fall
   under sense_ref, the replica's drain goes lower, the replica draws less at a given vcasc and the
   loop settles higher. Widening the diode with it keeps the balance, and the wider pass still
   lifts vcasc at slow, where the loop is at its top. Moving sense_ref lower (8u diode and Xcs)
   had the same effect as the unbalanced pass. With 14 times, code 15 at tt and fast falls to
   about 2.4 dBm, and the wider pass holds slow 0.5 dB above the plain 14 times.

   On the kept cell (``signoff sim signoff/harko.toml carrier code_step --corner tt,slow,fast``,
   working tree of commit d605542, and the same figures in its ``.ci/run``): code_step 1.24, 0.92 and 1.26 dB at tt, slow and fast (codes 6 and
   7 at tt and fast, 8 and 9 at slow), code-15 power -0.21, 2.36 and 2.37 dBm at slow, tt and fast,
   a spread of 2.6 dB, drain efficiency 29.9 to 35.0 %, LV devices at most 1.43 V and HV devices
   at most 2.51 V. The vcasc bench of that ``.ci/run`` gave start-up 16.3 to 56.4 ns and recovery
   3.15 %, 0.11 % and 7.19 % at tt, slow and fast (2.52 %, 0.25 % and 6.82 % before), with one
   crossing of the continuous-wave value at tt and 5.7 % of overshoot there. Kept.

Idle current: attempts
----------------------

The plan has casc_bias draw nothing between pulses, while its Vgs/R reference runs whenever en is
high (10.3 uA between pulses at fast in ``.ci/run`` of commit d605542).

1. The reference, its start-up and its kick switched by run instead of en, so that it stops with
   the rest of the cell (scratch copy of commit 224fd89, ``signoff sim signoff/harko.toml vcasc
   --corner tt,fast``). Between pulses the cell then drew 0.008 uA at tt and 0.23 uA at fast. But
   the reference restarts at each pulse start and the loop follows it: vcasc was 7.55 % off 20 ns
   after a pulse start at tt and 19.3 % at fast (3.15 % and 7.19 % with the reference running),
   with 8.6 % of overshoot at tt. Not kept.

A reference that stops between pulses needs its level held across the gap, for example on a
sampled gate of the mirrors, so that the loop does not restart from nothing.

Open items
----------

- At slow the loop is still at its top: vcasc sits 49 mV under vdd, because the bleeder and the
  current that the stage couples into the cascode gates need more pull-up than the pass gives
  there. Code 15 at slow has 0.8 dB over pout_code15 at the sign-off corner, and none at the
  crossing slow_hot (``crossings.rst``).
- The reference runs whenever en is high, 10.2 uA between pulses at fast (vcasc bench at fast),
  where the plan has casc_bias draw nothing between pulses.
- At tt and fast the bleeder (about 120 uA) is only just larger than the coupled current. With
  60 uA the loop lost hold of vcasc and it overshot by 3 to 7.5 % after a pulse start (scratch
  runs); with 240 uA vcasc fell to 0.77 V at slow.
