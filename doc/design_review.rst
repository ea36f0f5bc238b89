Design review
=============

The plan was reviewed before any design work, by reviewers who had no part in it and who read only the
specification and the plan. They worked concrete cases through it and reported the faults that they could
show. A second reading of the plan added four cases (R1 to R4). This table keeps each finding with its
failing case, its severity, the fix now in the design, and the bench or row that covers it. Rows named
here are in ``signoff/harko.limits.toml`` or in the project's own part of ``signoff/harko.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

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
     - comparator bench, row ``comparator_hold`` (both input orders, sampled at the end of reset);
       ``channel_typical``, ``calibrated_power``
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
     - Ripple at most 2 mV, comparator sigma at most 2 mV, followers of at least 20 um2, budget made at
       the fast corner. The first cut meets the ripple and the follower area, but its comparator sigma
       is 3.3 to 3.5 mV (open item ``comparator_offset``).
     - ``calibrated_power`` at every corner, ``calibrated_power_mismatch`` (20 samples)
   * - 4
     - At ff and 85 C leakage walks the floating driver input by about 20 mV/us, so a '1' after a long
       run of 0s starts from a dead bias.
     - high
     - A replica inverter with input tied to output holds the input at the trip point through rhigh while
       bias_on is high.
     - pulse bench (one '1' after a gap of over ten hold time constants), row ``pulse_startup``
   * - 5
     - In bypass the first '1' is the driver's first operation since standby and reaches 1 dB of its power
       only late in the pulse.
     - medium
     - In bypass div_run rises two settle cycles after synchronisation, and bias_on (R3) starts the hold at
       synchronisation.
     - average bench through bypass in d_cosim, project row ``bypass_first_pulse``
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
     - standby bench (row ``standby_current``, stretch), with the synchroniser and the gate's latch
       simulated as kit cells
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
       11 cycles and 30 ns (1.86 us).
     - row ``enable_to_pulse`` (channel bench, en 2 ns after a reference edge), row ``driver_startup``
   * - 10
     - CI would take about 45 minutes, and near its limit if simulation is slower than planned.
     - high
     - The pulse gap is cut to about 1.1 us by the bias hold, and CPU time is measured for every bench.
       The mismatch samples run the search without the divider, one short transient a decision, and
       the benches run at reltol 1e-3. The channel bench is still the longest run of CI, at 12 to 15
       minutes on the design machine (open item ``ci_time``).
     - CI's own time, with each bench's time in the README
   * - R1
     - The rows that the specification sets on the extracted layout (code-15 power, efficiency, span) are
       judged on the schematic, so 0.7 dB of array wiring could pass unseen.
     - high
     - The driver and the unit array are not drawn yet. Until they are, the carrier rows stand on the
       schematic only, and the drawn cells and their extracted runs are open items in
       ``signoff/pending``.
     - not built yet (listed in ``signoff/pending``)
   * - R2
     - At the fast corner -4 dBm falls near code 5, where a step is about 1.6 dB, so quantisation alone is
       about 0.8 dB and the nominal run can pass by luck.
     - high
     - Not fixed yet. A source resistor in each unit, a narrower switch and a tank tuned toward the slow
       corner were tried and none narrowed the spread (``calibration.rst``). A corner-tracking level for
       casc[k] is an architecture change and gets its own review first. The 20 mismatch samples now also
       run at the fast corner (project row ``calibrated_power_mismatch_fast``).
     - rows ``calibrated_power`` at the fast corner (channel bench) and ``calibrated_power_mismatch_fast``;
       open item ``calibration_fast_step``
       in ``signoff/pending``
   * - R3
     - In bypass nothing started the driver's bias hold before div_run, so the first '1' could start from a
       dead input node.
     - medium
     - ``harko_cal`` has a bias_on output, high from synchronised enable until idle, which drives the hold
       in ``harko_core``.
     - average bench, project row ``bypass_first_pulse``
   * - R4
     - The hold capacitor discharges only through the bias current, so with 2 mV of ripple it falls at
       about 1.8 mV/ns and is still 35 mV high 83 ns after a step from code 8 to code 4.
     - high
     - The trials of bits 2 and 1, which follow the possible large downward steps, get one extra settle
       cycle each (83 + 167 ns).
     - detector bench, project rows ``detector_settle_down``, ``detector_settle_up`` and
       ``detector_ripple``
