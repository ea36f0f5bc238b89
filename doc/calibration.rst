Calibration accuracy
====================

The search compares the peak detector on rf_out with the replica follower fed from vcal_ref, and keeps
a bit while the detector is below the replica. Its accuracy is set by four terms: the size of a code step
near the target, the detector's conduction-angle offset over temperature, the comparator's and
followers' mismatch, and the ripple on the hold capacitor. The specification allows 1.5 dB around the
-4 dBm target at every corner.

Step size over corners
----------------------

Output power against code, from ``make code-sweep`` (the ``code_sweep`` bench at every code and at the
three corners of ``signoff/harko.toml``, schematic, run on commit abe835b; the RF cells have not
changed since):

.. list-table:: Output power (dBm) at codes 1 to 15
   :header-rows: 1

   * - Corner
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
   * - slow
     - -22.8
     - -16.9
     - -13.4
     - -11.0
     - -9.1
     - -7.6
     - -6.3
     - -5.2
     - -4.3
     - -3.4
     - -2.7
     - -2.0
     - -1.4
     - -0.8
     - -0.3
   * - tt
     - -17.5
     - -11.6
     - -8.2
     - -5.8
     - -4.0
     - -2.5
     - -1.3
     - -0.3
     - 0.6
     - 1.3
     - 1.9
     - 2.4
     - 2.8
     - 3.2
     - 3.5
   * - fast
     - -14.5
     - -8.6
     - -5.2
     - -2.9
     - -1.1
     - 0.3
     - 1.4
     - 2.2
     - 2.9
     - 3.4
     - 3.8
     - 4.2
     - 4.5
     - 4.8
     - 5.0

The plot is ``doc/power_vs_code.png``.

The unit current at fast is about 2.6 times that at slow, because the cascode's overdrive (vdd less its
threshold) moves from about 0.2 V to about 0.7 V. So -4 dBm falls near code 10 at slow, near code 5 at
tt and between codes 3 and 4 at fast, where a step is about 2.3 dB. Quantisation alone can then take
1.2 dB of the 1.5 dB at fast.

Attempts on the fast-corner step:

1. A source resistor in each unit (200 ohm rppd), as the second design review suggested. It cut
   code-15 power by 3.5 dB at slow and 1.5 dB at fast, so the spread grew from 4.4 to 6.4 dB, because
   the resistor takes a larger share of the small overdrive at slow. Dropped.
2. A narrower LV switch. The spread grew too. Dropped.
3. A tank tuned toward the slow corner's capacitors. It moved power by 0.2 to 0.3 dB, since the loaded
   Q is about 2.7. Dropped.

What is left is an architecture change, which needs its own review before it is built: a
corner-tracking high level for casc[k] (a replica unit fed from a reference current, with a large
decoupling capacitor because the gate drivers switch 3.75 pF of cascode-gate capacitance from it), or a
finer least significant bit. A fifth bit costs one more comparison cycle, which the 2 us enable-to-pulse
limit no longer allows. The item stays open in ``signoff/pending`` as ``calibration_fast_step``.

Detector offset
---------------

The detector's output rises 116, 103 and 92 mV above its idle level at a 0.20 V amplitude at slow, tt
and fast (detector bench, ``signoff sim`` at each corner on the cells of commit 8980477, unchanged
since), so its offset from the amplitude is 84 to 108 mV, more than the 55 to 75 mV
in the architecture. Uncompensated this is about 0.5 dB over the corners. The benches set vcal_cm to 0.5 V and
vcal_ref to 0.625 V, which puts the threshold half a step above -4 dBm at tt.

Comparator offset
-----------------

The architecture budgets 2 mV of offset sigma. The first cut has 3.5 mV at 0.25 V and 3.3 mV at 0.5 V of
common mode (20 fixed-seed samples of the comparator alone at tt, in a scratch deck that is not
committed, so this figure cannot be rerun from the repository). A regression over the samples shows
that the comparator moves about 2.1 mV for each mV of threshold shift on the input pair, and the latch
and first buffers add about 1.8 mV of their own. A 16u/1u input pair gives 2.8 and 2.5 mV but doubles
the kick on the hold nodes. A larger pair with larger filter capacitors, or a preamplifier, is the next
step. The row ``calibrated_power_mismatch`` (20 samples of the search, below) judges the result.

Mismatch samples
----------------

The ``calib`` bench runs the search on ``harko_analog``, the core without its divider, because the
divider holds half of the core's transistors and plays no part until the search is over. Its control
script takes the logic's decisions in the logic's order: trial codes 1000, then one bit lower each time,
keeping a bit while the comparator reads 0. Each decision is a transient of its own from the operating
point at the trial code, with the comparator strobed at 100 ns. At 90 ns the detector is within 0.5 mV of
its level at 290 ns (1.5 mV at 60 ns), against 27 mV between codes 5 and 6 (codes 4, 5, 6 and 8 in a copy
of calib sample 1 at tt, run by hand with 300 ns transients). The other corners were not checked this
way. The detector rows put the upward settling to 3 mV at 52 to 61 ns over the corners. A last 40 ns transient at the
chosen code gives the power. Every run keeps its mismatch sample through these transients.

Because every decision starts afresh, the bench does not see a detector that has not settled from the
previous code. That case is held by the detector rows (``detector_settle_down`` and
``detector_settle_up``) at every corner, and the channel bench runs the whole sequence with the logic in
d_cosim at every corner, without mismatch.

The earlier bench ran the whole sequence with the logic in d_cosim. It took 14 to 16 minutes a sample
on the design machine (commit f3fbe38) and more than 30 minutes on the CI machine, where each of its 20
samples timed out. The search bench takes 30 to 33 s a sample on the design machine (run of commit
3dc84af). It reads the comparator 4 ns after the strobe, and a missing measure or an output more than
10 % of the supply away from both rails fails the run.

The project row ``calibrated_power_mismatch_fast`` runs the same 20 samples at the fast corner, where
the code step near -4 dBm is coarsest. In the run of commit 3dc84af the search chose code 3 or 4 there
and gave -5.28 to -2.94 dBm, inside the limits but within 0.22 dB of the lower one, so quantisation
still takes most of the budget. At tt all 20 samples chose code 5 (-4.21 to -4.01 dBm).
