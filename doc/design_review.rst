Design review
=============

The first cut, the whole channel in first-cut transistors, was read as a design review. Three
reviewers read its netlists, benches, measurement code and documents, each looking for one kind of
fault, and a fourth read the specification and the changed architecture alone (casc_bias, the
replica's current density, the budgets). This page keeps each case of the design review of the first
cut with the fix made here and what covers it. "open" means that the fix is not in the repository
yet, and the pending item in ``signoff/pending`` is named. Rows are in ``signoff/harko.limits.toml``
or in the project's part of ``signoff/harko.toml``.

The drawn core was reviewed later, and its findings come first. The plan had been reviewed before
any design work, and those earlier findings follow in their own table.

Review of the drawn core
------------------------

The corners work and the drawn driver and stage (main at 8f0c8e7) were read again as a design
review, by three reviewers: one on the RF path and casc_bias, one on calibration and the sequence,
and one on whether every figure can fail. They read the netlists, the layout, the benches, the
measurement code and the raw files of a sign-off rerun on a clean clone, and worked cases by hand.
D13 also rests on one timing comparison of two extracted netlists. D4 and D12 stay open
and are named so, each with its item in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 31 30

   * - #
     - Failing case
     - Severity
     - Fix in this repository
     - Covered by
   * - D1
     - Between pulses the mirror drains of casc_bias rest at vdd and its sense nodes collapse, so
       every pulse start kicks the loop: at fast vcasc dips to 0.890 V and then overshoots its
       continuous-wave level by 8.3 %, and the code-15 envelope starts 1.6 dB high.
     - high
     - The kick came from the reference rather than the output. The mirror drains pull pref down
       as they leave vdd, and the loop follows pref for 30 to 40 ns. Xpref_cancel, a PMOS with its
       channel on run, puts the opposite charge on pref, so vcasc is 0.09 % off 20 ns after a pulse
       start at fast and the envelope starts within 0.1 dB of its settled level
       (``failures.rst``, ``casc_bias.rst``). An output that pulls down with the error was tried
       and raised the peak.
     - rows ``vcasc_recovery`` and ``pulse_vs_cw``
   * - D2
     - Every row's ground joined one 0.6 um Metal4 spine, about 7 ohm common to all 15 units, and the
       drain ran on a 2 um Metal5 spine, about 2.6 ohm. The capacitance-only extraction saw neither.
     - high
     - Ground and drain are on the top metals: a TopMetal1 strap over each row with its via array,
       TopMetal2 spines on both sides of the array, and both ports on TopMetal2. The path
       resistance worked from the drawn widths and cut counts is 94 mohm common in the ground and
       105 mohm in the drain (``layout.rst``), carried as 0.1 and 0.11 ohm at the stage's ports in
       ``harko_analog`` and every testbench that holds the stage.
     - ``pout_code15``, ``drain_efficiency`` and ``power_span`` with the carried resistance; DRC and
       LVS of ``pa_stage``
   * - D3
     - At slow casc_bias stops regulating short of vdd, with the pass dropping 46 mV, and code 15
       is -1.59 dBm at the crossing ss, 1.08 V, 85 C.
     - medium
     - The bleeder of casc_bias follows the corner and is off at ss and 1.08 V, so the pass ties
       vcasc to vdd there: code 15 is -0.47 dBm at that crossing (``crossings.rst``).
     - ``pout_code15``; the crossing is run outside CI (``signoff/crossings/harko.toml``)
   * - D4
     - The ratings are read with ideal supplies and both grounds on the bench's ground, while about
       70 mV of bounce through the vss_pa bond would use the last of the LV margin at fast.
     - medium
     - Open.
     - pending ``rating_bonds``
   * - D5
     - Nothing held the detector and replica between wake-ups, so data pulses pumped the detector
       up and the next search dropped bit 3: code 7 and -6.08 dBm at slow, run on the circuit
       before the fix (``failures.rst``).
     - high
     - While cal_on is low, cal_bias opens both follower drains with matched PMOS switches, ties
       the open drains low and clamps both hold nodes, so every search starts from the same state
       with the followers settling upward and no follower current (``calibration.rst``). Pulse
       energy moved 0.49 % and standby current fell.
     - row ``calibrated_power_rewake`` at tt, slow and fast (calib bench with the hold nodes
       started at 0.65 V and the real timing of the first strobe)
   * - D6
     - A rate change while the divider runs can lock its Johnson ring in an invalid state (three
       pulses every 20 periods after a change from 0.75 to 0.3 Mb/s).
     - medium
     - Stages 4 and 5 of the ring take correction terms that no valid state triggers. Every state
       reaches the cycle of the selected tap within 21 reference periods, and within 16 after a
       change from a running rate (``failures.rst``).
     - divider bench (``rate_change_errors``: 0.75 to 0.3 and 0.75 to 3 Mb/s while running),
       ``tests/test_divider_ring.py``; row ``divider_rate_change``
   * - D7
     - The calibrated power averaged each pulse from 40 ns after its edge, and the pulse against
       continuous wave was printed only when the last trial ran the final code.
     - medium
     - ``channel.pcal_dbm`` is the mean power over each pulse from 10 ns after the bit_clk rise to
       its fall, and ``pulse_vs_cw_db`` compares it with the settled power of the trial that last
       ran the final code.
     - rows ``calibrated_power`` and ``pulse_vs_cw``; tests in ``tests/test_post.py``
   * - D8
     - In RUN the clock gate of harko_cal passes the clock, 2 to 4 uW that no idle figure holds.
     - low
     - The gate's enable is ``phase != RUN`` while en_sync is high, so in RUN only the two
       synchroniser flip-flops and the gate's latch are clocked. The model's idle power takes the
       synthesised netlist and the running divider in RUN from their own transistor run.
     - the model bench (``idle_logic_uw``, ``benches/model_idle.sp``), the logic bench's check that
       the gated clock stops
   * - D9
     - Worst-of-many picks were tested with one candidate: a rating walk that rated only the first
       device of each kind and a ripple that took the better reading both passed.
     - medium
     - Tests with two candidates, the worst first and then second.
     - ``make test``: the mutations ``rating_first_device_only`` and ``ripple_better_reading``
   * - D10
     - A reader that clamped the point count, three slots for four bits, a bit counter fixed at 0,
       a standby window with the start-up, an idle correction of the wrong sign and a nan in a raw
       file each passed every test.
     - medium
     - Raw files cut at whole rows with the message matched, a nan case, currents that follow the
       pulses, a channel with two slots after ready, a standby plot with a start-up transient and a
       pulse with a large idle power.
     - ``make test``: each one-line mutation in ``tests/mutations/`` is applied to a copy of the
       tree by ``tests/test_mutations.py`` and must fail a test. All eleven do.
   * - D11
     - The comparator offset row runs at the typical common mode alone.
     - low
     - Run at the trip's common mode at slow (0.23 V) and fast (0.38 V), the 8 um2 pair gave
       2.36 mV at fast. The pair is now 16 um2 with 2u cross-coupled NMOS, 1.25, 1.12 and 1.59 mV at
       slow, tt and fast (``calibration.rst``).
     - rows ``comparator_offset``, ``comparator_offset_slow`` and ``comparator_offset_fast``
   * - D12
     - casc_bias carries no wire loads, and the bypass first pulse runs at tt alone.
     - low
     - Open.
     - pending ``casc_bias_wire_loads``
   * - D13
     - CI took 96 minutes on a slower 8-core machine (685 CPU-minutes), because the extracted
       stage had one device per finger.
     - high
     - ``layout/extract.tcl`` extracts both drawn cells with parallel fingers merged, every
       capacitor kept, and every configuration simulates that netlist. It agrees with the sign-off's
       own extraction within 0.003 dB and runs 2.4 to 2.8 times faster (``layout.rst``).
     - the bench table in the README: ``.ci/run`` of 4ba0890 took 26.1 minutes and about 195
       CPU-minutes, with one channel run of 1253 s, over 20 minutes (pending ``ci_time``)

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 31 30

   * - #
     - Failing case
     - Severity
     - Fix in this repository
     - Covered by
   * - L1
     - vcal_ref - vcal_cm was 0.125 V for a 0.1995 V target, and the detector's conduction-angle term
       moved the threshold about 1.2 dB from slow to fast.
     - high
     - The replica runs at 3.3 times the detector's current density (``cells/replica.spice``), which
       flattens the trip over temperature and sets it 0.7 dB above the reference.
       vcal_ref - vcal_cm is 0.1995 V in every bench.
     - row ``detector_trip`` at every corner (detector bench), ``calibrated_power`` (channel bench),
       both met in ``.ci/run`` of commit 224fd89 (trip 214.5 to 216.8 mV), and the trip met at the
       four crossings that give a figure (``crossings.rst``).
   * - L2
     - The unit current moved 2.6 times from slow to fast, so at fast -4 dBm fell between codes 3 and
       4, 2.4 dB apart, and mismatch samples came within 0.22 dB of the lower limit.
     - high
     - ``casc_bias`` sets the cascode gates' high level from the cascode's own threshold.
       With the replica at 14 times and a wider pass, code 15 moves 2.6 dB from slow to fast with
       the drawn cells extracted (-0.21 to 2.37 dBm), within the 3 dB aim, and ``code_step`` is met
       at every corner (1.26 dB at worst), ``.ci/run`` of commit d605542.
     - row ``code_step`` (code_step bench, which steps the code until two codes bracket -4 dBm). Mismatch rows ``calibrated_power_mismatch``,
       ``calibrated_power_mismatch_slow`` and ``calibrated_power_mismatch_fast``.
   * - L3
     - Code-15 power at slow was -0.31 dBm on the schematic, and the drain wiring, the MIM plate, the
       pad and the ground return would take it below -1 dBm after layout.
     - high
     - The units are sized at ss, 1.08 V, -40 C with the drain's layout loads, and the stage and the
       driver are drawn and extracted. Estimated pad and plate capacitances sit on the drain and on
       rf_out in ``harko_analog``. The extracted driver was dead at slow in the sign-off of commit
       9e7c038 and was mended (``failures.rst``). At ss, 1.08 V, 85 C code 15 gives
       -0.47 dBm with the bleeder in casc_bias (crossings note).
     - ``pout_code15`` on the extracted cells in both configurations, met at the three corners in
       ``.ci/run`` of commits d605542 and 224fd89 (-0.21 dBm at slow).
   * - L4
     - The calib bench preset the latch to 0 and read it 4 ns after the strobe, so at slow code 10
       was kept with the detector 9.95 mV above the replica.
     - high
     - The calib bench reads comp_out when the logic reads it, runs the latch from the other preset
       where the preset could matter, tests a disagreement with the input moved 1 mV either way,
       and prints each decision's margin (``doc/calibration.rst``).
     - calib bench (``calibrated_power_mismatch`` rows); row ``comparator_decision``
       (comparator bench)
   * - L5
     - Eight one-line changes in the post scripts, among them efficiency doubled and a bit counter
       that counted nothing, passed every test.
     - high
     - Each post script's arithmetic is a function of a plot, tested on made-up plots with known
       answers.
     - ``make test`` (``tests/test_post.py``, ``tests/test_post_stage.py``,
       ``tests/test_post_calibration.py``, ``tests/test_measure.py``)
   * - L6
     - The quiet bench had ideal supplies and left the driver at a rail through its kick, so its
       -277 dBm was the simulator's floor.
     - medium
     - Supplies and ground come through bond wires and pads, and the kick carries the driver through
       its trip point (``benches/quiet.sp``). At the crossing ff, 1.32 V, -40 C this bench showed a
       1.1 GHz loop through the shared ground bond; the stage now has a ground pad of its own
       (S1 below).
     - rows ``driver_stability`` and ``driver_stability_cold``
   * - L7
     - The ratings saw one turn-off phase, while at fast a later phase put 48 mV more on the driver.
       The HV card's safe-operating figure is 3.0 V, not 3.3 V.
     - medium
     - The carrier bench turns the stage off and on at eight carrier phases. A project row holds the
       HV devices to 3.0 V, and the device walk fails on an unknown cell.
     - rows ``rating_lv``, ``rating_hv``, ``rating_hv_soa``; ``make test``
   * - L8
     - An ideal sine behind 25 ohm drove the detector rows, without the stage's harmonics.
     - medium
     - The detector bench drives the detector from ``harko_analog`` with the code stepped through
       kit buffers.
     - rows ``detector_trip``, ``detector_ripple``, ``detector_settle_down``,
       ``detector_settle_up``
   * - L9
     - Interpolating onto a uniform grid read a 0.2 V sine sampled every 100 ps 0.24 dB low.
     - medium
     - The fundamental and its harmonics are fitted by least squares at the simulator's own
       sample times (``harko/measure.py``).
     - ``make test`` (a 100 ps sine within 0.02 dB)
   * - L10
     - comp_clk was made by a bench NOR cell, so neither the flow nor the logic's benches saw it.
     - medium
     - The gate is in ``harko_cal`` (``sg13g2_lgcp_1`` for synthesis).
     - logic bench and flow, open (pending ``logic_bench``, ``flow_violations``, ``flow_slack``)
   * - L11
     - Enable to first pulse took 1843 ns at slow, with no spare reference period.
     - medium
     - A project row keeps one reference period clear of the 2 us limit.
     - rows ``enable_to_pulse`` and ``enable_margin``, 1675 to 1695 ns over the corners in
       ``.ci/run`` of commit 224fd89
   * - L12
     - The comparator's 3.3 to 3.5 mV offset sigma came from 20 samples of an uncommitted deck.
     - medium
     - The ``comparator_offset`` bench holds the comparator alone, 200 fixed-seed samples. The
       sigma was 1.61 mV, and is 1.12 mV with the comparator of D11.
     - row ``comparator_offset`` (statistic sigma, at most 2 mV)
   * - L13
     - Mismatch ran at tt and fast only, while slow landed closest to the limit.
     - medium
     - 20 samples at slow as well, and the margin of every decision is printed.
     - rows ``calibrated_power_mismatch``, ``calibrated_power_mismatch_slow`` and
       ``calibrated_power_mismatch_fast``, all met in ``.ci/run`` of commit 224fd89
   * - L14
     - The clock-gated logic's leakage was not in the standby figure, and nothing said so.
     - low
     - The standby bench simulates the whole synthesised netlist of harko_cal (``make logic``)
       on its own supply: 0.88 of the 1.29 uA at fast in the ``.ci/run`` of c29ec57.
     - row ``standby_current``
   * - A1
     - A replica at 6 times the detector's density matched the trip at one temperature only, so at
       85 C it moved 0.2 to 0.6 dB and quantisation took a whole step.
     - high
     - Density ratio 3.3, near the ratio that flattens the slope, leaving a 0.7 dB centring offset.
     - row ``detector_trip`` at every corner
   * - A2
     - A replica unit running between pulses would draw 21 to 29 uA and break rate scaling.
     - high
     - The replica, its mirrors and the pass of ``casc_bias`` run only while the stage is on and
       for a start window after en, and the reservoir holds vcasc between pulses. Open: the
       cell's Vgs/R reference runs whenever en is high, 10.2 uA at fast (vcasc bench).
     - row ``rate_scaling``, open (pending ``rate_scaling``, no model yet); the pulse bench prints
       the idle power
   * - A3
     - The gate charge of a pulse drooped vcasc, so a pulse at slow went out 0.15 to 0.6 dB below the
       calibrated power.
     - high
     - ``casc_bias`` restores vcasc from its reservoir after the 1.3 pC that each pulse start
       takes. Open: vcasc is still 6.82 % off 20 ns after a pulse start at fast, against 0.5 %
       (three attempts in ``casc_bias.rst``).
     - row ``vcasc_recovery`` (pending ``vcasc_recovery``); the channel bench prints the pulse power
       against the calibration's power (``pulse_vs_cw_db``)
   * - A4
     - vcasc settled 300 ns after bias_on, while bit 3 is compared 250 ns after it.
     - medium
     - ``casc_bias`` starts its window from en, a port of ``harko_core`` and ``harko_analog``, in
       place of bias_on, which comes after the synchroniser (61.8 ns from en at fast, vcasc
       bench).
     - row ``vcasc_startup``; ``channel``, ``enable_to_pulse``
   * - A5
     - In bypass vcasc would ramp for microseconds and the first pulses would go out low.
     - medium
     - A start window in ``casc_bias`` charges the reservoir for about 280 ns after en, in both
       paths, as in A4.
     - row ``bypass_first_pulse`` (average bench), ``vcasc_startup``

Review of the plan
------------------

These findings came from reviewers who read only the specification and the plan, before any design
work. A second reading added R1 to R4.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 31 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The PMOS-input StrongARM resets both outputs to vss at the rising reference edge where the logic
       samples comp. A NAND latch then reads its forbidden state as 1, every bit is dropped and the code
       ends at 0000.
     - high
     - NOR latch after the StrongARM. comp_clk is high (evaluate) while the reference is low, and the
       decision holds until the next evaluation.
     - comparator bench, row ``comparator_hold``; ``channel_typical``, ``calibrated_power``
   * - 2
     - Code-15 power misses -1 dBm at the slow corner: 1.08 V and cap wcs cost about 1.5 dB against a
       2.8 mW stage into 300 ohm.
     - high
     - About 225 ohm at the drain, units sized at ss, 1.08 V, -40 C with cap wcs.
     - carrier bench at every corner, rows ``pout_code15`` and ``drain_efficiency``
   * - 3
     - At the fast corner the calibration error adds up to 1.6 dB (step, detector over temperature,
       mismatch, ripple).
     - high
     - Ripple at most 2 mV, comparator sigma at most 2 mV (1.12 mV at tt, D11), followers of at least
       20 um2, budget made at the fast corner.
     - ``calibrated_power`` at every corner, the three mismatch rows
   * - 4
     - At ff and 85 C leakage walks the floating driver input by about 20 mV/us, so a '1' after a long
       run of 0s starts from a dead bias.
     - high
     - A replica inverter with input tied to output holds the input at the trip point through rhigh while
       bias_on is high.
     - pulse bench, row ``pulse_startup``
   * - 5
     - In bypass the first '1' is the driver's first operation since standby and reaches 1 dB of its power
       only late in the pulse.
     - medium
     - In bypass div_run rises two settle cycles after synchronisation, and bias_on (R3) starts the hold at
       synchronisation.
     - average bench through bypass in d_cosim, row ``bypass_first_pulse``
   * - 6
     - A source that launches data on bit_clk's rising edge changes it inside the pulse, so each '0' carries
       a burst and each '1' is cut short.
     - medium
     - data is retimed in ``rz_divider`` on the falling reference edge before each pulse, and the bench
       source launches on bit_clk's falling edge.
     - channel bench (``bit_errors``), divider bench
   * - 7
     - With en low about 13 flip-flops of the logic clock at 6 MHz for 2.2 to 2.7 uA at the fast corner,
       and d_cosim draws no current, so no bench sees it.
     - medium
     - A clock gate stops all but the synchroniser while idle.
     - standby bench (row ``standby_current``, stretch), see L14
   * - 8
     - At ff and 1.32 V the drain swing couples through Cgd onto casc[k], and a small gate driver's off
       device sees about 1.5 V.
     - medium
     - A cap_cmim of at least five times the group's Cgd on each casc[k].
     - carrier bench at codes 15 and 1 with turn-off, row ``rating_lv``
   * - 9
     - With en just after a reference edge enable to first pulse was 1.70 us and left 20 ns over the
       driver's start and the detector's settling.
     - medium
     - div_run rises at the edge that decides bit 0. With the extra settle cycles of R4 the count is
       11 cycles.
     - rows ``enable_to_pulse`` and ``enable_margin`` (see L11), ``driver_startup``
   * - 10
     - CI would take about 45 minutes, and near its limit if simulation is slower than planned.
     - high
     - The mismatch samples run the search without the divider, one short transient a decision. The
       sign-off of the current cells still took 58 minutes on 8 cores, against 30.
     - CI's own time, 26.1 minutes in ``.ci/run`` of 4ba0890 (README, Bench times; pending
       ``ci_time`` for one run over 20 minutes)
   * - R1
     - The rows that the specification sets on the extracted layout could be judged on the schematic.
     - high
     - The driver and the stage are drawn, and their layout keys put the extracted cells in every
       bench.
     - ``pout_code15`` and the analog configurations of the two cells (see L3)
   * - R2
     - At the fast corner -4 dBm fell near code 5, where a step is about 1.6 dB.
     - high
     - ``casc_bias`` (see L2).
     - ``calibrated_power`` at fast, ``calibrated_power_mismatch_fast``, ``code_step``
   * - R3
     - In bypass nothing started the driver's bias hold before div_run, so the first '1' could start from a
       dead input node.
     - medium
     - ``harko_cal`` has a bias_on output, high from synchronised enable until idle, which drives the hold
       in ``harko_core``.
     - average bench, row ``bypass_first_pulse``
   * - R4
     - The hold capacitor discharges only through the bias current, so it was still 35 mV high 83 ns
       after a step from code 8 to code 4.
     - high
     - The trials of bits 2 and 1 get one extra settle cycle each (83 + 167 ns).
     - detector bench, rows ``detector_settle_down``, ``detector_settle_up`` and
       ``detector_ripple``

Changes after the review
------------------------

A change to the plan gets a case of its own here.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 31 30

   * - #
     - Failing case
     - Severity
     - Fix in this repository
     - Covered by
   * - S1
     - At the crossing ff, 1.32 V, -40 C the quiet bench held 0.68 dBm with no carrier: the stage's
       current lifted the one ground pad through its bond, and the driver's self-biased first
       inverter, whose input is held to the board's ground, closed a loop at 1.1 GHz.
     - high
     - ``harko_analog`` and ``harko_core`` get a port ``vss_pa``, a ground pad of the stage's own:
       the stage with its gate drivers, the match and the RF pad loads return to it. The driver,
       casc_bias and the calibration stay on vss. The quiet bench brings vss_pa in through its own
       1 nH and 0.5 ohm; the other benches tie both grounds to the bench's ground. This adds a pin
       to the ports of the plan.
     - rows ``driver_stability`` and ``driver_stability_cold`` (quiet bench at fast with -40 C)

