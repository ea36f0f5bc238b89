Calibration accuracy
====================

The search compares a source-follower peak detector on rf_out with a replica follower fed from
vcal_ref, and keeps a bit while the detector is below the replica. vcal_ref - vcal_cm is the
target amplitude itself (0.1995 V for -4 dBm into 50 ohm) in every bench. Any offset that centres
the search between two codes is part of the circuit.

The specification allows 1.5 dB around -4 dBm at every corner. The budget in the architecture
spends it as follows:

.. list-table::
   :header-rows: 1

   * - Term
     - Budget
   * - Quantisation, half of a step of at most 1.4 dB
     - 0.70 dB
   * - Detector trip over temperature and corners
     - 0.15 dB
   * - Comparator and followers, 3 sigma
     - 0.45 dB
   * - Ripple on the hold node
     - 0.09 dB
   * - Pulse power against the continuous wave of the search
     - 0.10 dB

Replica density ratio
---------------------

The detector's follower conducts only near the carrier's peaks, so its output sits below the peak
by a conduction-angle term of about n Vt ln(sqrt(2 pi A / n Vt)). A replica at the same current
density cancels the gate-source drop but not this term, which grows with temperature. The replica
therefore runs at K times the detector's current density. The temperature slope of the trip
vanishes for K near sqrt(2 pi A / (e n Vt)), and the offset that is left, n Vt / 2 at room
temperature, puts the trip about 0.7 dB above the reference. That is half a step, so one ratio both
tracks temperature and centres the search.

The circuit:

- The detector follower is 36u/0.8u (W/L 45) on 2 uA, so its average inversion coefficient is
  about 0.05. Cac is 3.7 pF, so the gate keeps 98 % of the carrier.
- The replica is two 21.65u/0.8u devices in series, which act as one device of twice the length.
  Its density is 45 / 13.5 = 3.3 times the detector's, on the same 2 uA.
- cal_bias feeds both from two units each of one mirror, so the two currents match.

Equal currents matter more than the ratio suggests. The StrongARM's input pair takes and returns
its channel charge at every strobe and reset, which kicks both comparator inputs by 40 to 100 mV.
A peak detector lifted by a kick can only discharge through its sink, while one pushed down
recovers through its follower. A first version set K by the current (1 uA against 3.5 to 5.5 uA)
and its detector was still 10 to 12 mV short of its level at the next strobe, while the replica
had recovered. With equal currents and equal capacitors both hold nodes follow the same
exponential law in weak inversion, so the kick reaches the comparator as a common-mode step and
the trip no longer depends on the size of the input pair (194.3 mV with a 32u pair against 194.5 mV
with a 16u pair at K = 4.5, detector bench at tt on the stage of commit 1405395).

We measured the ratio rather than taking it from the formula. Figures on the stage of commit
1405395 come from the project's detector and calib decks run with plain ngspice on that commit's RF
cells, because casc_bias was not in the tree yet. On that stage, at
tt, the trip was 179.4 mV at K = 5.5, 194.9 mV at K = 4.5 and 214.4 mV at K = 3.4. At K = 3.4 it
moved 2.1 mV from -40 to 85 C (215.4, 214.4 and 213.3 mV), slightly falling with temperature, so
K of 3.2 was closer to the 3.7 of the formula and flatter still. After casc_bias moved to a replica
at 14 times (commit d605542), K = 3.2 put the trip at 219.8 mV at slow, 0.2 mV under the row, and
at 222.2 mV at the crossing ff, 1.08 V, 85 C. K = 3.35 (21.5u, detector bench on a scratch copy of
d605542 at tt, slow, fast and three crossings) gave 214.3, 216.5 and 215.5 mV at tt, slow and fast,
219.3 mV at ff, 1.08 V, 85 C, but 212.1 mV at ff with passives wcs, under the row's 212.4 mV. The
trip moved 2.9 mV at the first crossing and 4.8 mV at the second for 1 um of replica width, so
21.65u (K = 3.3) sits between the two limits.

Detector trip
-------------

The detector bench drives the detector from harko_analog, the real stage and match, with the code
stepped through sg13g2_buf_1 cells at the rising reference edges, as the logic steps it. The
comparator runs on its 6 MHz clock. A staircase from code 3 to code 11 gives the detector less the
replica over the 13.5 ns before each strobe, against the rf_out amplitude fitted over the same
window. The trip is the amplitude where the difference crosses zero, interpolated between the two
codes on either side. The same bench then steps the code from 11 down to 7 and back up for the
settling rows, and takes the ripple at the two codes on either side of the trip, where it can move a
decision.

The row ``detector_trip`` holds the trip to 212.4 to 220.0 mV, which is 0.7 dB above the reference
with the 0.16 dB that the budget leaves after quantisation, mismatch, ripple and pulse power.

.. list-table:: Detector bench, ``signoff sim signoff/harko.toml detector --corner tt,slow,fast``, stage with casc_bias
   :header-rows: 1

   * - Corner
     - Trip (mV)
     - Above the reference (dB)
     - Common mode (V)
     - Ripple (mV)
     - Settle down (ns)
     - Settle up (ns)
   * - slow
     - 218.9
     - 0.81
     - 0.230
     - 0.98
     - 216
     - 72
   * - tt
     - 215.6
     - 0.67
     - 0.309
     - 1.63
     - 210
     - 59
   * - fast
     - 215.7
     - 0.68
     - 0.380
     - 1.14
     - 221
     - 57

The ripple at code 11, which is not a row, is 0.59 to 2.07 mV (largest at fast). A run takes about
200 s.

The table is from before casc_bias moved to 14 times and the replica to 3.3 times. In ``.ci/run`` of
commit 224fd89 the trip is 216.8, 214.5 and 216.0 mV at slow, tt and fast (0.72, 0.63 and 0.69 dB
above the reference), ripple 0.90 to 1.29 mV, settling down 206 to 211 ns and up 50 to 62 ns.

The spread over the corners comes mostly from the stage. The detector follows the carrier's peak,
while the power is that of the fundamental, and the stage's harmonics move one against the other.
On the stage of commit 1405395, without casc_bias, the peak was 0.996 times the fitted amplitude at
slow, 1.022 times at tt and 1.044 times at fast, and the trip (at K = 3.4) spread 9.1 mV, from 220.4
mV at slow to 211.3 mV at fast. With a pure sine from a 50 ohm source the same cells tripped at
217.8 and 215.4 mV. With casc_bias the spread is 3.4 mV. A low-pass filter before the follower would
trade this error for the spread of its own RC over the corners, so none was added.

Comparator
----------

The StrongARM has a PMOS input pair of 32u/0.5u (16 um2) because the follower outputs sit at 0.23 to
0.38 V over the corners, with cross-coupled PMOS of 4u/0.3u and cross-coupled NMOS of 2u/0.2u. The
pair was 16u/0.5u (8 um2) with 1u NMOS until the offset was run at the common mode of the trip at
each corner. The ``comparator_offset`` row holds tt at 0.30 V, and the rows comparator_offset_slow
and comparator_offset_fast hold slow at 0.23 V and fast at 0.38 V, where the detector bench puts
the trip. With the 8 um2 pair fast gave 2.36 mV, over the 2 mV limit:

.. list-table:: Offset sigma, 50 samples at slow and fast, 200 at tt
   :header-rows: 1

   * - Comparator
     - slow, 0.23 V
     - tt, 0.30 V
     - fast, 0.38 V
   * - 8 um2 pair, 1u NMOS
     - 1.75 mV
     - 1.61 mV
     - 2.36 mV
   * - 16 um2 pair (32u/0.5u), 1u NMOS
     - no figure
     - not run
     - 1.66 mV
   * - 16 um2 pair (16u/1u), 1u NMOS
     - no figure
     - not run
     - 2.18 mV
   * - 16 um2 pair (32u/0.5u), 2u NMOS (kept)
     - 1.25 mV
     - 1.12 mV
     - 1.59 mV

Each figure is ``signoff sim signoff/harko.toml comparator_offset --corner C --at vcm=V --samples
50`` (tt: the row's own 200 samples) on the working tree of that variant. The wider pair alone left
18 of the 50 slow samples undecided 9 ns after the strobe, all within 0.2 mV of their trip, because
its drain capacitance on the tail nodes slows the regeneration there. The longer pair kept the
capacitance but lost gain, so the latch's share of the offset grew. The wider cross-coupled NMOS
brought the undecided slow samples to 4, and the offset bench now runs a step that is still
undecided at 9 ns again and reads it 40 ns after the strobe, which the logic's read half a period
later allows. Decision times at 1 mV are 6.50, 4.42 and 3.37 ns at slow, tt and fast (5.19, 3.57
and 2.76 ns before), inside the 10 ns row.

An earlier trial of a pair of twice the area, on the detector of that time, raised the detector's
ripple reading at tt from 1.26 to 2.06 mV through the larger kick. With the kept comparator the
detector bench gives 1.63 mV at tt and 1.45 mV at fast (0.74 and 1.55 mV before), inside the 2 mV
row (``signoff sim signoff/harko.toml detector --corner tt,fast`` on the working tree of this
change).

The ``comparator_offset`` bench holds the comparator alone behind the 6 kohm and 0.5 pF of the
ripple filters. Each mismatch sample finds its offset by an 11-step successive approximation over
+-24 mV, each step one evaluation from the reset operating point, read from the latch nodes 9 ns
after the strobe. A sample takes about 3 s.

.. list-table:: Comparator figures
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Offset sigma, 200 samples, tt, 0.30 V
     - 1.12 mV (-2.78 to 2.96 mV)
     - ``signoff sim signoff/harko.toml comparator_offset --corner tt``
   * - Offset sigma, 50 samples, slow, 0.23 V and fast, 0.38 V
     - 1.25 mV and 1.59 mV
     - ``signoff sim signoff/harko.toml comparator_offset --corner C --at vcm=V --samples 50``
   * - Decision time at 1 mV
     - 6.50 ns at slow, 4.42 ns at tt, 3.37 ns at fast
     - ``signoff sim signoff/harko.toml comparator --corner tt,slow,fast``
   * - Decisions at 0.5 mV wrong or lost through reset
     - 0 at every corner
     - the same run

All of these ran on the tree of commit 4ddebad (the comparator change), before the casc_bias changes.

The first cut's comparator, run on the same offset bench, gives 1.55 mV at 0.33 V (200 samples),
and 1.90 and 1.61 mV at 0.25 and 0.50 V (40 samples each). Its earlier figure of 3.3 to 3.5 mV came
from an uncommitted deck and could not be reproduced. The offset is split about evenly between the
input pair and the rest. In a 30-sample run with mismatch only on the pair the sigma was 1.17 mV,
with mismatch everywhere else 0.93 mV, and of that the cross-coupled PMOS gave 0.72 mV and the
cross-coupled NMOS 0.29 mV.

Search under mismatch
---------------------

The ``calib`` bench runs the search on ``harko_analog``, the core without its divider, taking the
logic's decisions in the logic's order: trial 1000, then one bit lower each time, keeping a bit
while the comparator reads 0. Each decision is a transient from the operating point at the trial
code, with the comparator strobed at 80 ns. The logic reads comp_out at the next rising reference
edge, 83.3 ns later.

- The first run of a decision starts with the NOR latch at 0. It stops 20 ns after the strobe when
  both StrongARM outputs are at the rails and comp_out reads the same way, because the latch then
  holds their decision and nothing can change it before the read while comp_clk stays high. Any
  other run is simulated again up to the read, and a comparator that has not decided there fails
  the sample.
- The decision runs again with the latch preset to 1 when the margin is within 10 mV or when the
  first run had not decided at the early stop. Where the presets read differently, the tie test below decides.
- The detector less the replica over the 13.5 ns before each strobe is printed as that decision's
  margin (``margin_bit3_mv`` to ``margin_bit0_mv``), which is not a row. ``transients`` counts the
  runs of a sample.
- The power is fitted from 25 to 40 ns of the first run of the last kept trial, which is at the
  chosen code and well before its strobe. A search that keeps no bit gets a 40 ns run of its own.

Mismatch samples run at tt (``calibrated_power_mismatch``), at fast
(``calibrated_power_mismatch_fast``) and at slow (``calibrated_power_mismatch_slow``), 20 each.
Because every decision starts afresh, this bench does not see a detector that has not settled from
the previous code. The detector rows and the channel bench, which runs the whole sequence with the
logic in d_cosim, hold that case.

.. list-table:: Search under mismatch, 20 samples, extracted stage and driver
   :header-rows: 1

   * - Corner
     - Power (dBm)
     - Codes
     - Ties
     - Transients a sample
     - Run
   * - tt
     - -4.23 to -3.31
     - 8 to 10
     - 0
     - 5 or 6
     - ``signoff sim signoff/harko.toml calib --corner tt --samples 20``
   * - fast
     - -4.82 to -3.32
     - 5 and 6
     - 0
     - 4 or 5
     - ``signoff sim signoff/harko.toml calib --corner fast --samples 20``
   * - slow
     - not run
     -
     -
     -
     - the extracted driver does not switch at slow

Both runs used the cells of this tree while the driver's layout and ``casc_bias`` were being
changed: the fast run had the redrawn driver, and the tt run also had ``casc_bias`` started from en,
which moved the chosen codes at tt from 5 and 6 to 8 to 10. The 20 slow samples have not been run
with this bench.

Ties
~~~~

The logic reads comp_out once. When the comparator's input at the strobe lies within its noise,
either value can come out, and either is a valid step of the search, so long as the power it ends
at is within the limits. A disagreement of the presets can therefore mean two different things:

- The comparator regenerated in both runs but the input was so close to its trip that the tiny
  coupling of the latch's state, or the simulator's own rounding, tipped it. That is a tie.
- The latch or the comparator depends on its preset at an input that should be decided, as the
  first cut's NOR latch did when it loaded oa and ob directly. That is a design fault.

The bench tells them apart by moving the input. Both presets run again with vcal_ref 1 mV above and
1 mV below its value, which moves the replica by about as much. If both presets then read 0 with
vcal_ref raised and 1 with it lowered, the decision follows the input and the disagreement was a
tie. We take 1 mV because the detector's ripple, up to 2 mV peak to peak by ``detector_ripple``,
moves the comparator's input by up to 1 mV with the carrier's phase at the strobe. The reference
clock is not locked to the carrier, so that phase differs from one calibration to the next, and an
input within 1 mV of the trip is decided by it. Any other pattern still fails the sample.

At a tie the logic would read either value, so the bench follows both. The search goes on with the
first preset's reading, and the other reading is searched to its end afterwards. Its power is
written to ``calib_tie.raw``, and ``pcal_dbm`` is the outcome farther from -4 dBm, so the row holds
both. The bench prints ``ties``, and a second tie in one sample, which the bench does not follow,
fails it. A tie moves the search to one of two adjacent codes, so it costs at most one step of
quantisation, which the budget already holds.

The margin printed by the bench does not include the comparator's own offset (1.12 mV sigma at tt), so a
tie can come at any margin within a few millivolts. That is why the second preset runs up to
10 mV, six times the largest offset sigma (1.59 mV at fast). Beyond it a run that has set the latch at the early stop cannot
be tipped by its preset.

Failures met
~~~~~~~~~~~~

- Slow sample 19 (``signoff sim signoff/harko.toml calib --corner slow --samples 20`` on the
  schematic cells, before these changes) failed at bit 0 with a margin of -0.49 mV. Both presets had
  latched at the rails 15 ns after the strobe and read differently. The comparator alone shows no
  preset dependence at the 0.023 mV resolution of the offset bench (seeds 1 to 3), so the input sat
  within a few hundredths of a millivolt of the trip, and either code (10 or 11) was within the
  limits. The bench now tests such a disagreement and follows it as a tie. On the schematic cells
  of this tree the sample no longer comes near a tie. Run alone (seed 19, slow, schematic stage and
  driver) its bit 0 (trial 1011) has a margin of 1.36 mV with the first
  bench and 3.29 mV with the new one, both presets read 1 in each, and both end at code 10 (-3.73 dBm
  with the new bench, CPU 167 s against 88 s). The tie path itself was walked with a copy of the deck that inverts the
  second preset's reading at trial 0111 of tt sample 1 and moves vcal_ref by 30 mV in the tie test.
  It followed both codes (6 and 7) and reported the one farther from -4 dBm.
- Fast sample 20 left no raw file in the sign-off run of commit 9e7c038. Run again alone with the
  bench of that commit (seed 20, fast, the extracted cells of this tree before the driver was
  redrawn), it failed at bit 1 (trial 0110) with a margin of -0.87 mV. Both presets were at the
  rails 15 ns after the strobe (oa at 1.309 V and ob at 0.06 mV in one run, the reverse in the
  other) and read differently, so the early stop was not the cause: nothing could change either
  reading before the read. The two runs had not even seen the same input. With steps of at most
  100 ps the step sequence followed the preset, and the detector's average before the strobe
  differed by 0.09 mV between the two runs here, and by up to 1.0 mV between the presets of tt
  sample 1. The bench now steps at most 70 ps and tests such a disagreement as a tie. On the same
  cells the sample now gives -2.63 mV at bit 1, where both presets read 0, and ends at code 6
  (-3.33 dBm).

Run time and accuracy
~~~~~~~~~~~~~~~~~~~~~

A sample took about 74 s on the design machine, nine transients of 115 ns and 40 ns. The 60 samples
of the three rows were 74 CPU-minutes of the sign-off. We cut it as follows:

- The strobe moved from 100 to 80 ns, the limit of ``detector_settle_up``. From the operating point
  the detector rises monotonically, and at 80 ns it is about 1.4 mV short of its level after 120 ns.
- The early stop moved from 15 to 10 ns after the strobe. The comparator decides within 5.2 ns at
  1 mV at every corner (``comparator_decision``). With the 16 um2 input pair of D11 the losing
  output took more than 10 ns to reach its rail, so in the ``.ci/run`` of e1e2da9 every decision
  ran on to the read: 16 transients a sample instead of 4 to 6, and 269 CPU-minutes for the bench.
  The stop is now 20 ns after the strobe. A tt and a slow sample of that run, rerun with
  ``ngspice -b run.sp`` with the later stop, took 5 transients each and chose the same code.
- The second preset runs only where it could change the reading (see Ties), and the power comes from
  a trial's own run instead of a last transient. A sample without a tie is now four to six
  transients of 100 ns.
- Steps are at most 70 ps instead of 100 ps. This costs about 25 % more steps a nanosecond and
  removes an error of the detector's reading larger than the one that the earlier strobe adds.

The table gives the margin at the last decision of tt sample 1 (trial 0111), each figure from one
transient from the operating point. These transients, and the single samples below, were run with
ngspice on the models, seed and cells that ``signoff sim signoff/harko.toml calib --corner tt
--samples 2`` wrote before the driver was redrawn, with the corner and seed changed where named.

.. list-table:: Margin at trial 0111, tt sample 1
   :header-rows: 1

   * - Largest step
     - At 80 ns (mV)
     - At 100 ns (mV)
     - Presets apart at 100 ns (mV)
   * - 100 ps
     - 11.47
     - 11.98
     - 0.58
   * - 70 ps
     - 13.58
     - 14.59
     - 0
   * - 50 ps
     - 13.21
     - 14.27
     - 0
   * - 25 ps
     - 12.84
     - 13.86
     - not run

A 400 ns run at 50 ps settles to 14.4 to 14.8 mV from 120 ns on. The first bench (100 ps, strobe at
100 ns) read about 2.6 mV below that, and the new one (70 ps, 80 ns) reads about 1 mV below it.
Both errors make the detector look low, which keeps bits, but 1 mV at the detector is about
0.06 dB of carrier. Over the 39 decisions of the tt and fast runs that ran both presets, their
inputs were at most 0.56 mV apart at 70 ps (0.03 mV at tt).

The two benches on the same cells, run one after the other on a shared machine, where the first bench needed 284
to 344 s of CPU a sample against the 74 s of the design machine:

.. list-table:: First bench against the new one
   :header-rows: 1

   * - Sample
     - Bench
     - Margins, bits 3 to 0 (mV)
     - Code
     - Power (dBm)
     - Transients
     - CPU (s)
   * - tt 1
     - first
     - 38.54, -59.99, -11.43, 11.98
     - 6
     - -3.87
     - 9
     - 284
   * - tt 1
     - new
     - 37.92, -60.70, -10.91, 13.57
     - 6
     - -3.85
     - 4
     - 139
   * - fast 20
     - first
     - 51.53, -51.76, -0.87, -25.99
     - failed at bit 1
     - none
     - 9
     - 344
   * - fast 20
     - new
     - 48.48, -53.13, -2.63, 23.32
     - 6
     - -3.33
     - 5
     - 184

The first bench's bit 0 of fast sample 20 was trial 0101, after bit 1 was dropped. The tt decisions
are the same, and the margins moved by the 2 mV of the step and the shorter settling. A sample now
costs about half the CPU time, so the three rows should take about 37 CPU-minutes where they took 74.
What is left is four to six transients of 90 ns on the extracted stage. Bits 3 and 2 are usually
decided 40 mV or more from the trip, so a shorter settling for them would save about a fifth more.
That has not been tried.

Hold between wake-ups
---------------------

While cal_on is low, cal_bias holds both followers off and their outputs low:

- A PMOS switch (1u/0.5u) in each follower's drain opens it, and an NMOS (0.5u/0.5u) ties the open
  drain to vss.
- An NMOS clamp (0.5u/0.5u) holds each follower's hold node (ib_det, ib_rep) at vss, and sdet and
  srep follow through their 6 kohm filters.

When cal_on rises, both switches close and both clamps open together. Every search therefore
starts from the same state, and both followers settle upward, where each drives its hold node
itself. Without the hold, the data pulses pumped the detector up between wake-ups, and a later
search started with both nodes high and slewing down together on their sinks through the first
comparison (``failures.rst``, Second wake-up started from a pumped detector).

The drains are switched because the followers' gates stay at vcal_cm and vcal_ref. A clamp alone
would take the replica's gate-source voltage from about 0.32 V to 0.55 V at slow (about 24 uA) and
draw hundreds of uA at fast, in every state with cal_on low, which breaks the idle budget and the
rate-scaling row. Both switches are the same device and carry the same 2 uA on average, so they
drop alike (about 14 mV at slow) and the replica's density ratio holds. Each drain also has a
0.5 pF capacitor, because the switch's 7 kohm would otherwise let the detector's Cgd carry the
carrier onto its drain. The switch is 0.5 um long to keep its leakage at about 0.3 nA at fast,
85 C (operating points of the device alone), and in standby that leakage is all that flows, through the tie. The tie keeps the drain
defined when a follower's source stands above its gate (the bench's held start below), where the
operating point at slow did not converge without it.

The calib bench's rewake case (``rewake=1``) tests the hold. Its first decision starts from the
idle state, with sdet, srep and both hold nodes forced to 0.65 V until 5 ns. en rises at 10 ns,
cal_on, bias_on and code 1000 rise two reference periods later (the shortest lead through the
synchroniser), and the comparator is strobed 1.5 periods after cal_on, where harko_cal strobes it.
The later decisions start from the operating point, as in the other cases. The bench prints
sdet and srep at cal_on, and the time from cal_on after which each stays within 3 mV of its mean
over the 13.5 ns before the strobe. The row ``calibrated_power_rewake`` holds the power of this
case at every corner.

.. list-table:: Rewake case, ``signoff sim signoff/harko.toml calib --corner CORNER --at rewake=1 --samples 0``
   :header-rows: 1

   * - Corner
     - sdet, srep at cal_on (mV)
     - Settled after cal_on, sdet, srep (ns)
     - First strobe after cal_on (ns)
     - Margin of bit 3 (mV)
     - Code
     - Power (dBm)
   * - tt
     - 0.0, 0.0
     - 95, 42
     - 250
     - +31.9
     - 6
     - -4.32
   * - slow
     - 0.0, 0.0
     - 51, 47
     - 250
     - -28.8
     - 10
     - -3.29
   * - fast
     - 0.0, 0.0
     - 143, 59
     - 250
     - +32.2
     - 6
     - -4.43

The same bench with ``rewake=0`` (every decision from the operating point, strobed at 80 ns) ends
at the same code and power at each corner, with bit 3's margin at +27.3, -33.0 and +25.5 mV at tt,
slow and fast. A run of the rewake case takes 1.2 to 1.4 minutes.

Before the hold, the same case at slow dropped bit 3 (margin +1.21 mV, both nodes still slewing
at the strobe) and ended at code 7, -6.08 dBm. All runs of this section were made on the
working tree after 8f0c8e7 while the stage's extraction was being changed, so each comparison
below pairs two runs started together, one on the tree and one on a copy of it with the three
calibration cells and harko_analog's calibration section as in 8f0c8e7.

.. list-table:: The hold against the circuit before it, runs started together
   :header-rows: 1

   * - Figure
     - Before
     - With the hold
     - Run (``signoff sim signoff/harko.toml``)
   * - Energy per pulse, tt (pJ)
     - 1017.0
     - 1012.0 (-0.49 %)
     - ``pulse --corner tt``
   * - Idle power, tt (uW)
     - 14.548
     - 14.548
     - the same runs
   * - Standby current, fast (uA)
     - 1.0972
     - 1.0823
     - ``standby --corner fast``
   * - Detector trip, tt (mV)
     - 215.14
     - 214.80
     - ``detector --corner tt``
   * - Detector ripple, tt (mV)
     - 1.06
     - 0.74
     - the same runs
   * - Detector settling down and up, tt (ns)
     - 208.2, 58.5
     - 206.1, 62.8
     - the same runs

The pulse energy falls by 0.5 %, which was not traced further. A likely cause is that the
detector's follower, while cal_on is low, now sits with its source and drain at vss under the
carrier on its gate, where it used to float high and off. The detector figures move by about as much as a change of the time steps alone
moves them. The before run's folder, rerun with plain ngspice with only an unconnected pulse source
added (breakpoints every 5 ns), read a trip of 214.75 mV, ripple 0.88 mV and settling up in 61.7 ns.

Step size over corners
----------------------

Output power against code, from ``make code-sweep`` (the ``code_sweep`` bench at every code and at
the three corners, schematic, run on commit abe835b with the cascode gates at vdd):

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

With the cascode gates at vdd the unit current at fast was about 2.6 times that at slow, because the
cascode's overdrive moved from about 0.2 V to about 0.7 V. So -4 dBm fell near code 10 at slow, near
code 5 at tt and between codes 3 and 4 at fast, where a step was about 2.3 dB. Three attempts on the
fast-corner step came first:

1. A source resistor in each unit (200 ohm rppd). It cut code-15 power by 3.5 dB at slow and 1.5
   dB at fast, so the spread grew from 4.4 to 6.4 dB, because the resistor takes a larger share of
   the small overdrive at slow. Dropped.
2. A narrower LV switch. The spread grew too. Dropped.
3. A tank tuned toward the slow corner's capacitors. It moved power by 0.2 to 0.3 dB, since the
   loaded Q is about 2.7. Dropped.

The architecture now addresses the step with ``casc_bias``, which sets the high level of the
cascode gates from the cascode's own threshold, so that -4 dBm lands near codes 6 to 8 at every
corner with steps of at most 1.4 dB. Its figures are in its own bench and rows.
