Cascode bias
============

``casc_bias`` sets vcasc, the high level of the cascode gates casc[3:0], so that each unit carries
the current of a replica unit fed from a reference current. The unit current then no longer follows
the HV cascode's threshold, which moved it 2.6 times from slow to fast when the gates swung to vdd.
At ss and 1.08 V the loop runs out of pull-up, and there the bleeder turns itself off, so the pass
ties vcasc to vdd (1.080 V at slow and at ss, 1.08 V, 85 C in the carrier bench). The units are
sized for vcasc at vdd there.

Design
------

The cell has six parts:

- A Vgs/R reference: the gate-source voltage of a 2u/2u LV NMOS across an rppd resistor, about
  4.5 uA at tt. It runs while en is high.
- Gated mirrors that feed the replica (14 times the reference) and the sense_ref diode. They are
  switched at their drains while the rest of the cell sleeps. A PMOS with its channel on run
  (Xpref_cancel) cancels the charge that the mirror drains put on pref at each run edge.
- The replica: one finger of the unit (3 um HV cascode over a 1 um LV switch that is on), with
  its gate at vcasc. Its drain (sense) rises when it draws less than the reference.
- A common-source stage (Xcs) that drives a PMOS mirror (a 48u diode into a 144u pass) into vcasc,
  against a bleeder. Xcs is matched to the sense_ref diode, and a 40 kohm resistor ties sense to sense_ref,
  so the only high-impedance node of the loop is vcasc itself.
- The bleeder, whose current follows the corner: about 110 uA at tt, 200 uA at fast and none at
  ss and 1.08 V (below).
- A reservoir of 16 thick-oxide MOS gates on vcasc, about 16 pF.

The cell runs while ``run = on OR start`` is high, where start is a window of 180 to 400 ns after
en rises (rhigh and 2 pF). casc_bias takes en itself, without the synchroniser, so the window
charges the reservoir before the first comparison and before the first pulse of a bypass wake-up.
In calibration cal_on raises on as well, so the cell runs throughout the search.

The stage's enable port takes on in ``harko_analog``, so casc[k] is ``on AND code[k]`` and every
pulse switches the cascode gates between 0 and vcasc. Each pulse start takes about 1.3 pC from
vcasc (15 HV gates at about 1 V), which is 8 % of the 16 pF reservoir. The loop restores it within
about 10 ns, because a large error pulls pa far down (to about 0.7 V at fast, 0.6 V under vdd).

The per-group hold capacitors shrink from 3.75 pF to 0.94 pF, because the inverter PMOS of each
gate driver (16, 8, 4 and 2 um) ties casc[k] to the reservoir at 922 MHz.

Pulse start
-----------

Between pulses the mirror drains rest at vdd. At each run edge they fall to their working level
(about 0.4 V), and the mirrors' gate-drain capacitance and channel charge pull pref down with them.
pref is the diode node of a 4.5 uA reference inside a slow Vgs/R loop, so it took 30 to 40 ns to
come back. Every mirror gave more current meanwhile, and the loop regulated the replica to that
larger current, so vcasc rose over its continuous-wave level and the stage's output with it. This
was the pulse-start overshoot of the envelope (``failures.rst``).

Xpref_cancel is a PMOS of 9u by 0.5u, gate on pref, source and drain on run, bulk on vdd. As run
rises its channel forms at the mirrors' own Vsg, so its charge follows the mirrors' over the corners
and puts the opposite charge on pref. At a falling edge it cancels the drains' rise the same way.
It draws no current. The mirrors it balances are Xrep_src, Xmid_src and Xnb_src, 25u in all, and
Xpref_cancel must keep about a third of their width if they change.

Figures of a scratch deck of the cell alone, with a 1.5 pF gate load switched by on and no stage,
which gives the vcasc bench's recovery within 0.03 % (7.16 %, 3.14 % and 0.109 % at fast, tt and
slow against the bench's 7.19 %, 3.15 % and 0.11 %):

.. list-table:: pref and vcasc after a pulse start, scratch deck of the cell alone
   :header-rows: 1

   * - Figure
     - slow
     - tt
     - fast
   * - pref at rest (V)
     - 0.428
     - 0.602
     - 0.800
   * - pref fall at a pulse start, without Xpref_cancel (mV)
     - 10
     - 34
     - 48
   * - vcasc peak over its continuous-wave level, without (%)
     - 0.1
     - 5.8
     - 11.4
   * - vcasc 20 ns after the start, without (%)
     - 0.11
     - 3.14
     - 7.16
   * - vcasc peak over its continuous-wave level, with (%)
     - 0
     - 0.35
     - 0.06
   * - vcasc 20 ns after the start, with (%)
     - 0.19
     - 0.04
     - 0.06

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

Bleeder
-------

At tt and fast the bleeder sinks the current that the running stage couples into the cascode
gates, and without it the loop loses hold of vcasc after a pulse start (open items). At ss and
1.08 V the loop is at its top and the pass, in triode, carries nothing but the bleeder, so every
microampere of bleeder there is pass drop. A flat bleeder of about 140 uA cost 49 mV at slow and
38 mV at ss, 1.08 V, 85 C, and that drop alone kept code 15 under pout_code15 at the latter
(``crossings.rst``).

The bleeder's mirror is therefore fed with the difference of two currents:

- a PMOS diode over an NMOS diode across vdd (Xbs_p and Xbs_n, 2u/0.5u each), copied by Xbm_src.
  Alone, the pair's current falls steeply with the supply and with both thresholds: 22.8, 7.5,
  10.9 and 43.2 uA at tt, slow, ss at 1.08 V and 85 C, and fast (operating point of the pair
  alone). Xbs_lim, a copy of the nb diode at twice its width, holds it to about twice the flat
  reference, so the cell gives 16 uA at tt and 21 uA at fast;
- a copy of the nb diode (Xbd_flat), 2.5 times the flat reference, about 11 uA at every corner.

What is left flows into Xbd_diode, which Xbleed (24u) copies. Where the pair gives less than the
copy (ss at 1.08 V, at either temperature), Xbd_flat pulls bd_drain to vss and the bleeder is off.
The pair is switched at its source and its copy at its drain, and bd is held between pulses like
nb. Without Xbs_lim the bleeder at fast was 2.4 times that at tt, which cost 2 dB at ff, 1.32 V,
85 C with passives wcs (``crossings.rst``). With it the ratio is 1.8, and the bleeder at tt is
112 uA, under the 140 uA of the flat bleeder, so that fast keeps about 200 uA.

.. list-table:: Bleeder current and vcasc, code 15 always on
   :header-rows: 1

   * - Corner
     - Bleeder, flat (uA)
     - Bleeder, following (uA)
     - vcasc, flat (V)
     - vcasc, following (V)
   * - slow
     - 140
     - 0
     - 1.031
     - 1.080
   * - ss, 1.08 V, 85 C
     - 125
     - 1
     - 1.042
     - 1.080
   * - tt
     - 141
     - 112
     - 1.048
     - 1.055
   * - fast
     - 137
     - 204
     - 0.989
     - 0.967

The currents are read through 0 V sources at the pass and the bleeder in a copy of the cell, on
the code-15 chain of ``signoff/pa_stage.toml`` (scratch configuration with the crossings added,
working tree of this change). At tt the smaller bleeder lets the loop settle 7 mV higher (code 15
2.51 against 2.34 dBm). At fast the larger one asks more of Xcs and the loop holds vcasc 22 mV
lower (1.84 against 2.42 dBm).

Results
-------

Carrier bench (``signoff sim signoff/harko.toml carrier --corner C`` for C = slow, tt, fast, and
``signoff sim signoff/crossings/harko.toml carrier --corner slow_hot``, working tree of this
change, the drawn driver and stage extracted, this cell on its schematic):

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - tt
     - fast
     - ss, 1.08 V, 85 C
   * - Output power, code 15 (dBm)
     - 1.38
     - 2.51
     - 1.84
     - -0.47
   * - Output power, code 1 (dBm)
     - -20.20
     - -19.02
     - -20.25
     - -22.42
   * - Drain efficiency, code 15 (%)
     - 36.1
     - 35.8
     - 28.6
     - 27.4
   * - Largest LV pair voltage (V)
     - 1.27
     - 1.32
     - 1.43
     - 1.24
   * - Largest HV pair voltage (V)
     - 1.90
     - 2.31
     - 2.49
     - 1.74

The vcasc bench on the same tree (``signoff sim signoff/harko.toml vcasc --corner C``): vcasc at
1.055 and 0.967 V at tt and fast, 311 and 434 uA drawn while the stage is on and 10.3 to 10.5 uA
between pulses. With the flat bleeder (``.ci/run`` of commit d605542) vcasc was 1.031, 1.048 and
0.989 V at slow, tt and fast and the cell drew 301 to 319 uA while on.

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

The next attempts were made after the pulse bench at fast had been read node by node (scratch
copy of ``signoff sim signoff/harko.toml pulse --corner fast``, rerun with ngspice, see
``failures.rst``). vcasc dips 6 % for about 2 ns at the edge and then stands 11.3 % over its
continuous-wave level 8 ns into the pulse, and the envelope's excess follows that rise.

4. An output that pulls down with the error as well as up: a copy of Xcs against a 7u mirror of
   pref, whose shortfall feeds a 1u diode mirrored 16 times onto vcasc, all gated by run (same
   scratch copy at fast). vcasc peaked at 1.119 V against 1.101 V, and the envelope at +2.04 dB
   against +1.79 dB, although the excess fell under 1 dB by 17.8 ns instead of 25.4 ns. The
   pull-down only acts once sense is under sense_ref, and at the peak the loop is already
   regulating. Not kept.
5. The stage's enable on bias_on, so that the cascode gates stay at vcasc through the wake and a
   pulse start takes no charge (same scratch copy at fast, a diagnosis rather than a candidate,
   because every bench that holds the stage would change with it). The dip was gone (0.994 V at the
   edge against 0.931 V), but vcasc still peaked at 1.106 V and the envelope at +1.84 dB. So the
   1.3 pC is not what lifts vcasc.
6. The cancellation on pref described under Pulse start. An ideal capacitor from run to pref in the
   scratch deck of the cell alone gave its size: with 12, 15 and 18 fF vcasc was 1.34 % over,
   0.12 % over and 1.02 % under its level 20 ns after the start at fast. The kit's smallest MIM
   capacitor is 70 fF, and a PMOS channel also follows the mirrors' Vsg, so a PMOS took its place
   and was swept in the same deck:

   .. list-table:: vcasc 20 ns after a pulse start, scratch deck of the cell alone
      :header-rows: 1

      * - Xpref_cancel
        - slow
        - tt
        - fast
      * - none
        - 0.11 %
        - 3.14 %
        - 7.16 %
      * - 6u
        -
        - 1.01 %
        - 2.14 %
      * - 8u
        -
        - 0.31 %
        - 0.72 %
      * - 9u (kept)
        - 0.19 %
        - 0.04 %
        - 0.06 %
      * - 10u
        -
        - 0.40 %
        - 0.58 %

   With 9u, on the working tree of this change (``signoff sim signoff/harko.toml BENCH --corner
   C``):

   .. list-table::
      :header-rows: 1

      * - Figure
        - before
        - with Xpref_cancel
      * - vcasc 20 ns after a pulse start, slow, tt and fast (vcasc bench)
        - 0.11, 3.16 and 7.19 %
        - 0.185, 0.031 and 0.088 %
      * - vcasc crossings after a pulse start, slow, tt and fast (vcasc bench)
        - 1, 1 and 0
        - 0, 1 and 1
      * - vcasc start-up from en, slow, tt and fast (vcasc_start bench)
        - 16.3, 41.2 and 56.4 ns
        - 33.6, 38.0 and 56.4 ns
      * - Envelope peak over its settled level, code 15, fast (pulse bench)
        - +1.79 dB
        - +0.02 dB
      * - Envelope peak over its settled level, code 15, tt (pulse bench)
        - +1.05 dB
        - +0.09 dB
      * - Pulse settling to 1 dB, fast and tt (pulse bench)
        - 25.9 and 13.7 ns
        - 6.4 and 7.2 ns
      * - Pulse energy, fast and tt (pulse bench)
        - 1218.9 and 1012.0 pJ
        - 1180.0 and 995.7 pJ
      * - Power between pulses, fast and tt (pulse bench)
        - 16.90 and 14.55 uW
        - 16.90 and 14.55 uW
      * - Code-15 power, slow (carrier bench)
        - -0.304 dBm
        - -0.304 dBm
      * - Largest LV and HV pair voltage, fast (carrier bench)
        - 1.430 and 2.509 V
        - 1.428 and 2.316 V
      * - pulse_vs_cw, tt and fast (channel bench, code 6 at both after the change)
        - +0.23 and +0.48 dB
        - +0.046 and +0.084 dB

   The envelope figures are read from the pulse bench's raw file against the mean envelope from
   40 ns after the edge to 10 ns before the fall. The figures before the change come from the same
   commands on the tree without Xpref_cancel, with these exceptions. vcasc at slow and tt and
   pulse_vs_cw are from ``.ci/run`` of commit 08a3acd, the crossings at slow and tt
   from ``.ci/run`` of commit c29ec57, and the start-up from ``.ci/run`` of commit d605542. The
   carrier runs at slow and fast were rerun with ngspice from their run folders, with the net list
   written out, because the bench's net-list command needs a project path in lower case. Kept.

With the flat bleeder the kept cell met vcasc_recovery at every corner with a margin of more than
two times, and vcasc_ringing with one crossing at tt and fast, its limit. The charge of the cascode
gates, which this page had taken for the limit, is restored by the pass in about 10 ns. What is
left of pulse_vs_cw at fast is a settled difference between the data pulses and the trial
(``failures.rst``).

With the bleeder that follows the corner (Bleeder, above) and Xpref_cancel together, the vcasc
bench gives 0.70, 0.061 and 0.053 % at slow, tt and fast 20 ns after a pulse start, with 0, 1 and
1 crossings (``signoff sim signoff/harko.toml vcasc --corner slow,tt,fast``, tree of commit
fd357dd). At slow the bleeder is off and the loop is at its top, so after the gates' charge the
pass, in triode, brings vcasc back to vdd with the time constant of its on-resistance and the
reservoir: 11.7 % at the edge and 0.70 % 20 ns later. The channel bench on the same tree gives
pulse_vs_cw of +0.041 and +0.078 dB at tt and fast. Three more attempts at slow, each on a scratch
copy of the cell with the same command:

7. Pass, its switch and its diode 1.5 times wider (216u, 216u and 72u): 0.55, 0.13 and 0.041 % at
   slow, tt and fast, with 0.56 and 0.76 % of overshoot at tt and fast against 0.30 and 0.51 %. The
   pass's gate, pa, is slower to pull down with the larger gate, so the wider pass gains less than
   its width. Not kept.
8. The reservoir at 24 and 32 pF (24 and 32 gates): 1.28 and 1.68 % at slow, which confirms the
   time constant above. Not kept.
9. The reservoir at 12 and 10 pF: 0.39 and 0.25 % at slow, 0.073 and 0.17 % at tt, 0.13 and
   0.14 % at fast, so vcasc_recovery is met at every corner. But the loop's pole at vcasc moves up
   with the smaller reservoir, and vcasc then crosses its level twice after a pulse start, at fast
   with 12 pF (1.78 % of overshoot) and at tt and fast with 10 pF, against one for vcasc_ringing.
   Not kept.

The cell keeps 16 pF, and vcasc_recovery stays open at slow (``signoff/pending``). A pass that
reaches vdd with a lower on-resistance without more gate on pa, or a pa held at its level between
pulses, is what remains.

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
sense falls, the pass turns off and the bleeder pulls vcasc down (-42.5 and -43.2 dBm at code 15).
At slow the bleeder is off and vcasc is at vdd already, so there the fault changes nothing. The
fault is entered in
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

- The reference runs whenever en is high, 10.2 uA between pulses at fast (vcasc bench at fast),
  where the plan has casc_bias draw nothing between pulses.
- At tt the bleeder (now about 110 uA) is only just larger than the coupled current. With 60 uA
  the flat bleeder lost hold of vcasc and it overshot by 3 to 7.5 % after a pulse start (scratch
  runs); with 240 uA vcasc fell to 0.77 V at slow. These runs were made before Xpref_cancel, and
  the scratch deck of the cell alone, which has no coupled current, gives the vcasc bench's
  figures, so the overshoot with 60 uA may have been the reference's kick. They were not repeated.
- The bleeder's turn-off at ss and 1.08 V rests on the difference of two currents of about 11 uA
  (the pair and the flat copy), which only the corners have checked, not mismatch.
- Xpref_cancel is sized at the three sign-off corners with the flat bleeder. At the two fast
  crossings where recovery was worst, the vcasc bench gave 0.047 % at fast_cold_high and 0.340 %
  at fast_passives_wcs 20 ns after a pulse start, against 0.99 % and 8.24 % (``crossings.rst``).
  But at fast_cold_high vcasc then crossed its level twice, against one for vcasc_ringing: the
  pass lifts it 2.1 % over its level after the gates' charge is restored, and it then settles
  from under (``signoff sim signoff/crossings/harko.toml vcasc --corner fast_cold_high``, the same
  at fast_passives_wcs, on the tree with Xpref_cancel and the flat bleeder). The other three
  crossings were run only in the scratch deck of the cell alone, which gives 0.22 % at
  fast_hot_low, 0.22 % at slow_hot and 0.09 % at slow_passives_bcs with no crossing of the level.
