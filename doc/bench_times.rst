Bench times
===========

The sign-off runs every bench of ``signoff/harko.toml`` at the corners and mismatch samples that its
rows choose, then the carrier bench again from ``signoff/pa_stage.toml`` and the driver's wake-up bench
from ``signoff/pa_driver.toml``. Each run is one ngspice process on one thread, so the CPU time of a
run is close to its wall time, and ``signoff run -j 8`` can at best spread the runs over 8 cores. The
whole sign-off can therefore take no less than its longest run, nor less than its CPU time over 8.

Runs and times
--------------

We ran every bench once at tt, one at a time, with::

    signoff sim signoff/harko.toml BENCH --corner tt --out build/work/timing/BENCH
    python3 -m harko.bench_times build/work/timing/BENCH/spec

The comparator_offset bench was run with ``--samples 2`` (signoff takes no single sample), and
calib was not run here (see below). The machine carried other
simulations at the same time (a load of 5 to 8 on 8 cores), so every wall time here is longer than
on an idle machine. The carrier bench took 768 s here against 415 s in the last full sign-off, and
the channel bench 2159 s against 12 to 15 minutes. The last column scales each time by the
carrier's ratio (0.54), as an estimate for an idle machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in a full sign-off
     - Simulated time (ns)
     - Wall time a run here (s)
     - Estimate, idle (s)
   * - carrier (harko and pa_stage)
     - 3 + 3
     - 300
     - 768
     - 415
   * - channel
     - 3
     - 3100
     - 2159
     - 720 to 900
   * - vcasc
     - 3
     - 2700
     - 1309
     - 710
   * - pulse
     - 3
     - 1750
     - 922
     - 500
   * - wakeup
     - 3
     - 300
     - 700
     - 380
   * - wakeup (pa_driver)
     - 3
     - 300
     - 783 to 846
     - 440
   * - calib
     - 60 (20 samples at each corner)
     - 115 + 183 + 40
     - 304 to 310
     - 74
   * - quiet
     - 3
     - 200
     - 200
     - 110
   * - divider
     - 3
     - 3900
     - 167
     - 90
   * - code_step (before)
     - 3
     - 50, six chains
     - not run
     -
   * - code_step (after)
     - 3
     - 50 a code, one chain, two to six codes
     - 130
     - 70
   * - comparator
     - 3
     - 2090
     - 74
     - 40
   * - comparator_offset
     - 200
     - 10
     - 9
     - 5

The vcasc time is from ``build/work/casc/base_tt``, the pa_driver wake-up times from a
``signoff run signoff/pa_driver.toml`` in ``build/signoff/pa_driver`` and the calib time from
``build/work/calib/tt_base2`` (old deck, two samples), all run on this machine at the same time.
The calib estimate is the 74 s of the last full sign-off. The standby, detector and average benches
were not timed in this round (the first cut's table in ``README.md`` gives 82, 31 and 260 s).

How rows choose runs: a row runs at the three corners unless it names its own, and a row with
``samples = N`` runs N mismatch samples at tt, or at each corner it names. The calib bench therefore
runs 20 samples at tt (``calibrated_power_mismatch``), 20 at slow and 20 at fast, and the
comparator_offset bench 200 samples at tt. The average bench runs once at tt, and standby once at
fast.

Carrier bench
-------------

The carrier bench ran two chains (code 15 and code 1) for 300 ns at a 10 ps step limit and saved
every vector. With the extracted stage, that is 4723 vectors, almost all of them the internal
nodes of the PSP model (7 per HV device, 3 per LV device), and a 1.1 GB raw file. Two 60 ns runs of
the same deck, each in a copy of the tt run's folder with ``ngspice -b run.sp``, gave the cost of
saving everything:

.. list-table::
   :header-rows: 1

   * - Deck, 60 ns
     - Vectors
     - Wall time (s)
   * - every vector saved
     - 4723
     - 210
   * - only the post's vectors
     - 176
     - 166

The deck now saves only what the post reads: the output, the supplies of chain 15, and every
terminal net of every MOS. The nets follow the layout (an extracted net is named from its
coordinates), so a fixed list would go stale with every layout change. The control block instead
asks ``python3 -m harko.netlist`` for the list, which walks the run's own ``run.sp`` and
``cells.spice`` as the post does. ngspice lower-cases the commands of a deck, so the project's path
must be in lower case, and the run folder is passed on standard input. Where the script fails, the
list is empty and the deck runs no analysis, so the run has no raw file and fails.

The step limit is now 15 ps. The raw file held 30109 points at 10 ps, so the limit, not the
truncation error, set almost every step. The eight turn-off and turn-on phases stay, because the
LV rating comes from a turn-off (code15_2 against vss, 1.36 V at 141 ns, phase 4). The HV rating
comes from the drain, whose peak is the same in every settled phase within 10 mV.

Before and after, at tt, on the same cells: the first column is
``signoff sim signoff/harko.toml carrier --corner tt`` of the old deck. The others are copies of
that run's folder with the new control block at a 15 ps and a 20 ps limit, each run with
``ngspice -b run.sp`` and then ``python3 -m harko.post.carrier``.

.. list-table::
   :header-rows: 1

   * - Figure
     - 10 ps, every vector
     - 15 ps, saved nets
     - 20 ps, saved nets
   * - pout_dbm
     - 3.0571
     - 3.0552
     - 3.0503
   * - drain_eff_pct
     - 36.427
     - 36.450
     - 36.452
   * - span_db
     - 21.390
     - 21.379
     - 21.366
   * - pout1_dbm
     - -18.332
     - -18.324
     - -18.316
   * - vmax_lv_v
     - 1.3619
     - 1.3624
     - 1.3625
   * - vmax_hv_v
     - 2.2803
     - 2.2786
     - 2.2752
   * - Vectors, points
     - 4723, 30109
     - 176, 20110
     - 176, 15132
   * - Wall time here (s)
     - 768
     - 510
     - 381

The deck uses 15 ps. At 20 ps the HV rating reads 5 mV low, which is more than the drain's peak
moves from one settled phase to the next (up to 3 mV), so we kept the smaller step. A parabola
through the samples around each peak moved neither HV figure by more than 0.1 mV, so the 5 mV is
the integration, not the sampling of the peak.

The final deck through signoff, ``signoff sim signoff/harko.toml carrier --corner tt,slow,fast -j 2
--out build/work/timing/carrier_final``, ran on the working tree of this round, whose casc_bias
and drawn driver had changed since the runs above, so it is no before and after comparison. Each
run took 547 to 587 s here.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - tt
     - fast
   * - pout_dbm
     - -4.486
     - -0.232
     - 0.483
   * - drain_eff_pct
     - 17.55
     - 25.71
     - 23.95
   * - span_db
     - 21.82
     - 21.99
     - 22.30
   * - vmax_lv_v
     - 1.369
     - 1.469
     - 1.621
   * - vmax_hv_v
     - 1.556
     - 1.951
     - 2.119

At fast the LV rating (1.621 V against 1.5 V) comes from casc_bias (xcasc_bias1.nb against
xcasc_bias1.run_b at 171 ns, a turn-off), and at tt its largest pair is also in casc_bias
(xcasc_bias15.su against its supply, 1.469 V). Code-15 power at tt fell from 3.06 to -0.23 dBm
between the two sets of cells. Both belong to the casc_bias and driver changes of this round and
were not traced further here.

Channel bench
-------------

The channel run's time steps follow the stage. While the stage is on, the carrier holds the step
near 28 ps (about 3500 points in 100 ns). In the idle gaps (before the wake-up and between the
pulses) every step was at the 100 ps limit (about 1000 points in 100 ns), and those gaps hold about
a quarter of the 67717 points. The fourth bit slot after ready ends at 2854 ns, and the rest of the
run (to 3100 ns) is the start of a fifth pulse that the post does not read.

The deck now stops at 2.9 us and allows 200 ps steps. The bit slots are timed by the reference
clock, so the 46 ns left after the fourth slot holds at every corner. In the idle gaps the
truncation error still holds most steps near 100 to 150 ps, because the carrier drives the
driver's input throughout, so the larger limit gains less than the gaps' share suggests.

Before and after, at tt, on the same cells: the first column is
``signoff sim signoff/harko.toml channel --corner tt`` of the old deck. The second is a copy of that
run's folder with the new ``.tran`` line, run with ``ngspice -b run.sp`` and then
``python3 -m harko.post.channel``.

.. list-table::
   :header-rows: 1

   * - Figure
     - 3.1 us, 100 ps
     - 2.9 us, 200 ps
   * - bit_errors
     - 0
     - 0
   * - pcal_dbm
     - -3.2991
     - -3.2995
   * - t_first_ns
     - 1671.49
     - 1671.48
   * - code, trial_code
     - 6, 7
     - 6, 7
   * - trial_dbm
     - -2.0886
     - -2.0889
   * - Points
     - 67717
     - 61461
   * - Wall time here (s)
     - 2159
     - 2000

The final code differs from the last trial in both runs, so pulse_vs_cw_db is not measured. The
saved vectors (16) were left as they are, because the channel plot reads them and they are about
9 MB of the run.

Code step bench
---------------

The code_step row needs the two codes whose powers bracket -4 dBm with the stage always on. The
bench now runs one chain and walks the code in its control block. Each code is a 50 ns transient of
its own from the operating point, written to ``code_step_CODE.raw``. The walk starts at code 10 and
steps one code towards -4 dBm (fundamental over 23 whole carrier periods from 25 ns) until two
adjacent codes bracket it. The post measures every code again from its raw file and fails where
-4 dBm is not bracketed, which is the case where the walk passes code 15 or code 1.

The old bench ran codes 6 to 11 as six chains for 50 ns. The new one runs two codes at tt, four at
fast and six at slow, one chain each. Results of
``signoff sim signoff/harko.toml code_step --corner CORNER --out build/work/timing/code_step_CORNER``
on the working tree of this round (the drawn driver and casc_bias were being changed at the same
time):

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes run (dBm)
     - Bracket
     - step_db
     - Wall time here (s)
   * - tt
     - 9: -4.074, 10: -3.263
     - 9 to 10
     - 0.811
     - 130
   * - fast
     - 7: -5.127, 8: -3.996, 9: -3.055, 10: -2.227
     - 7 to 8
     - 1.131
     - 253
   * - slow
     - 10: -7.535, 11: -6.795, 12: -6.150, 13: -5.538, 14: -4.995, 15: -4.477
     - none
     - no value
     - 377

A rerun at tt with the final deck (``--out build/work/timing/code_step_final``) gave the same two
codes and 0.811 dB in 136 s. At fast, code 8 lies 0.004 dB above -4 dBm, so the bracket could move to codes 8 and 9 (0.94 dB)
with a small change anywhere in the path.

Estimate of the whole sign-off
------------------------------

CPU time of a full sign-off on an idle machine, from the estimates in the first table and the
ratios measured above (carrier 0.66, channel 0.93 of their old wall times). Calib is at the 74 s of
the last full run, and its deck is being shortened elsewhere.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Before (CPU-min)
     - After (CPU-min)
   * - calib
     - 60
     - 74.0
     - 74.0
   * - carrier (harko and pa_stage)
     - 6
     - 41.5
     - 27.5
   * - channel
     - 3
     - 40.5
     - 37.5
   * - vcasc
     - 3
     - 35.5
     - 35.5
   * - pulse
     - 3
     - 25.0
     - 25.0
   * - wakeup (pa_driver)
     - 3
     - 22.0
     - 22.0
   * - wakeup
     - 3
     - 19.0
     - 19.0
   * - comparator_offset
     - 200
     - 16.7
     - 16.7
   * - code_step (before estimated, not run)
     - 3
     - 10.5
     - 7.0
   * - standby, detector, average (first-cut times)
     - 5
     - 7.3
     - 7.3
   * - quiet, divider, comparator
     - 9
     - 12.0
     - 12.0
   * - all
     - 298
     - 304
     - 284

The comparator_offset figure takes 5 s a sample (9 s here), most of it the kit's models loading in
each process. The code_step figures assume about 35 s for one chain and one code.

At 284 CPU-minutes, 8 cores need at least 35 minutes even if every core were kept busy. The longest
run is a channel run (12.5 to 14 minutes), with vcasc close behind (about 12 minutes). The three
configurations also run one after another, and the two small ones keep only 3 of the 8 cores busy:
the pa_driver wake-up runs take about 7 minutes and the pa_stage carrier runs about 4.6 minutes. In
the last full run, 678 s of ``.ci/run`` (setup, layout and tests) lay outside the sign-off.

For all of ``.ci/run`` in 30 minutes the sign-off has about 19 minutes, so about 150 CPU-minutes at
best, and these would have to go:

- The serial tail. Running pa_driver and pa_stage alongside harko, or giving pa_stage its own short
  deck (code 15 only, 50 ns, about a tenth of the carrier run) for its one row, saves up to 12
  minutes of wall time.
- About half of calib's 74 CPU-minutes (a shorter deck, which is in hand elsewhere).
- The 10 ps limit in the wakeup and quiet benches and the 20 ps limit in vcasc. Each of their raw
  files holds exactly the points of the limit (30014 in 300 ns, 20020 in 200 ns and 135069 in
  2700 ns), so, as in the carrier, the limit sets every step and a larger one would cut up to a
  third of their 60 CPU-minutes, subject to the same before and after check of every figure.
- The comparator_offset samples each load the kit, about 17 CPU-minutes for a 10 ns transient.

Even with all of these, the channel run stays the floor at 12.5 to 14 minutes a run.

Sign-off of commit d605542
--------------------------

``.ci/run`` on a clean clone of commit d605542 with an empty HOME took 57.6 minutes, 3432 s of it
the sign-off, with the models configuration on all 8 cores and the drawn cells' configurations on
2 jobs each beside it (table in the README; two scratch simulations ran beside it for its first 4
and 6 minutes). The same on commit 96d2380, with the models configuration on six cores, took
6118 s. The runs took 409 CPU-minutes in all, against about 284 estimated above: calib took 128
and the channel 89, and the vcasc, detector and carrier benches 26 to 38 each.

The channel runs took 1658 to 1872 s, so one channel run alone is near 30 minutes, and CI's aim of
30 minutes for the whole ``.ci/run`` cannot be met without a shorter channel deck, whatever the
number of cores. Three attempts at the CI time are recorded: shorter benches (96d2380, 6118 s),
all cores to the models configuration with the drawn cells beside it (d210299, cut off before it
ended) and the same on d605542 (3432 s). ``ci_time`` stays in ``signoff/pending``.

The channel deck was not shortened in the end. With both drawn cells simulated from the project's
merged extraction (``layout/extract.tcl``), ``.ci/run`` on a clean clone of commit 08a3acd with an
empty HOME took 24.5 minutes, 1436 s of it the sign-off, in about 183 CPU-minutes, with the longest
run a channel run of 1154 s (table in the README). Every gap before a measured pulse is as it was.
The same on commit 4ba0890 (docs and this page's parser only) took 26.1 minutes, 1534 s of it the
sign-off, in about 195 CPU-minutes, with the longest channel run at 1253 s. CI's aim of 30 minutes
and the plan's budget of 200 CPU-minutes are met in both runs, but the budget's 20 minutes a run
is not in the second, so ``ci_time`` stays in ``signoff/pending`` with both figures.

Design failures
---------------

LV rating at fast in the carrier bench
  The final carrier run at fast (above) gave 1.621 V against the 1.5 V row, between two nets of
  casc_bias during a turn-off. It was found while checking the new deck. The cause lies in the
  casc_bias cell of this round and was not traced here, so there is no fix yet.

Code step at slow has no bracket
  ``signoff sim signoff/harko.toml code_step --corner slow`` (working tree of this round) gave
  -4.48 dBm at code 15, so no two codes bracket -4 dBm and the post fails. The cause is the same
  weak extracted driver at slow as for the pout_code15 row (code 15 reads -4.48 dBm here against
  the row's -1 dBm). The fix is in the driver, which is being redrawn, and the bench needs no
  change once code 15 rises above -4 dBm.

Sign-off of commit c29ec57
--------------------------

The model, logic and flow benches and the two planted faults of the models configuration ran for
the first time in the ``.ci/run`` of c29ec57 (table in the README). The model bench takes about
four minutes a corner here: its chain deck (wake-up, three continuous-wave codes and two pulses
with the drawn cells extracted) about half of it, the idle deck of the divider and the synthesised
logic about a quarter, and the pulse at the calibrated code, the detector and the comparator the
rest. Its planted fault reruns the bench at the three corners, because the rate_scaling row
holds every corner. The standby bench went from 271 to 506 s with the 87 cells of the
synthesised harko_cal in place of the 16 stand-in cells. With these the sign-off needs about
237 CPU-minutes, so the models configuration alone keeps eight cores busy for about 28 minutes,
and the 30-minute aim of the whole ``.ci/run`` cannot be met without cutting the transistor
benches themselves (pending ``ci_time``).

The ``.ci/run`` of f808a4c, with the same circuits and the model bench complete at every corner,
took 45.6 minutes and about 299 CPU-minutes (README), each transistor bench 15 to 25 % longer than
in the run of c29ec57 on the same machine. The spread between the two runs is as large as all that
this round added, so the budget must be read from more than one run.

Solver and truncation tolerance
-------------------------------

Two simulator settings were tried against the CPU budget, each at tt on the working tree of commit
062b254, with ``signoff sim`` and then its run folders rerun with ``ngspice -b run.sp``. Neither
was kept.

- KLU in place of the default sparse solver (``klu`` added to the options of a scratch copy of the
  configuration): the vcasc_start run took 25.3 s against 26.6 s and the carrier run 130.7 s
  against 135.8 s, with every figure the same. The channel run was slower than with the default
  solver and was stopped after 17 minutes. Almost all of a step's time is the PSP models' load,
  not the matrix (a calib transient of 90 ns spent 12.2 s of 13.6 s in the load).
- The truncation tolerance of the decks with d_cosim (channel, pulse, average, standby). ngspice
  lowers trtol from 7 to 1 for the whole circuit when it holds an XSPICE device, and ``set
  xtrtol`` overrides that. While the stage runs the channel's step is then set by the truncation
  error, 22 ps at trtol 1, about 37 ps at 3 and 65 ps at 7, so the channel run took 989 s, about
  800 s (heavier load) and 429 s. The figures moved more than the rows allow:

  .. list-table::
     :header-rows: 1

     * - Figure at tt
       - trtol 1, 100 ps limit (deck)
       - trtol 1, 20 ps limit
       - trtol 3
       - trtol 7
     * - channel pcal_dbm
       - -4.084
       -
       - -4.004
       - -4.131
     * - channel pulse_vs_cw_db
       - 0.227
       -
       - 0.221
       - 0.203
     * - channel t_first_ns
       - 1686.6
       -
       - 1685.6
       - 1685.6
     * - pulse t_settle_ns
       - 13.72
       - 15.89
       - 6.10
       -
     * - pulse pulse_dbm
       - 2.380
       - 2.342
       - 2.440
       -
     * - pulse energy_pj
       - 1012.0
       - 1012.1
       - 1008.2
       -
     * - average psup_mw
       - 1.486
       -
       - 1.537
       -

  At trtol 3 the pulse's settling time halves and its power rises 0.1 dB against the run with a
  five times smaller step, so the larger steps miss the pulse-start transient that the
  pulse_vs_cw and bypass_first_pulse rows read. The decks keep trtol 1. The 20 ps run also shows
  that the deck's own 100 ps limit leaves the settling time 2.2 ns and the pulse power 0.04 dB
  from the finer run, well inside their rows.

Sign-off of commit e1e2da9
--------------------------

``.ci/run`` on a clean clone of commit e1e2da9 with an empty HOME exited 0 and took 63.6 minutes,
3774 s of it the sign-off. The models configuration's runs add up to 435.2 CPU-minutes, its
planted faults to 13.1 and the drawn cells' runs to 5.2. The calib bench alone took 268.8 of them,
195 to 501 s a run against 41 to 95 s in the run of c29ec57: with the comparator's 16 um2 input
pair the losing output had not reached its rail 10 ns after the strobe, so every decision of every
sample ran on to the read (16 transients a sample instead of 4 to 6, ``calibration.rst``). The
comparator_offset bench grew from 10 to 15.2 CPU-minutes with the 100 samples of the two new rows,
and the divider bench from 11.9 to 14.9 with its rate changes. The channel took 50.2 CPU-minutes
(840 to 1297 s a run) and the rest of the benches moved by less than the spread between runs.
Without calib the models configuration would have needed about 166 CPU-minutes.

The calib bench now stops 20 ns after the strobe. The scheduling of ``signoff run`` was read from
the run folders: the three channel runs and the first calib samples started first, so the
longest runs are not left to the end.

``.ci/run`` on a clean clone of commit 167c739, with the calib bench stopping 20 ns after the
strobe, exited 0 and took 37.4 minutes, 2200 s of it the sign-off, with every figure of the models
configuration as in the run of e1e2da9. calib took 65.0 CPU-minutes (45 to 130 s a run, 4 or 5
transients a sample), the models configuration 225.2, its planted faults 13.1 and the drawn cells
about 5. The longest run was a channel run of 1229 s, just over the budget's 20 minutes a run.
Against the run of c29ec57 (234.8) the two new comparator rows add about 7 CPU-minutes and the
divider's rate changes about 1.5.
