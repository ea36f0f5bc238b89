Design failures
===============

Each failure met while building the first cut, with its cause and the fix now in the design. The runs
named are ``signoff sim signoff/harko.toml BENCH --corner CORNER``.

Logic ran two states on each clock edge
---------------------------------------

- Seen in the channel bench at tt: the search took three reference periods instead of seven, with
  one-step glitches on the code, and the data source stopped after its first bits.
- Cause: the input bridges of d_cosim had an unknown band between 0.5 and 0.6 V. A real edge passes
  through it, and Verilog takes both 1 to x and x to 0 as a negedge (and 0 to x, x to 1 as a posedge),
  so every flip-flop behind the bridge saw two edges.
- Fix: one threshold (0.55 V) and no unknown band in ``benches/harko_cal_cosim.spice``.

Two co-simulations in one run
-----------------------------

- Seen in the first channel run: the data source's d_cosim instance reported 0 inputs and 0 outputs,
  and ngspice warned of a duplicate value in ``cm_irreversible``.
- Cause: ngspice hosts a single Icarus simulation in one run.
- Fix: the calibration logic and the bench's data source share one top, ``benches/cosim_top.sv``,
  built once for each data pattern.

A source resistor widened the corner spread
-------------------------------------------

- Seen in a sweep of the carrier chain: a 200 ohm rppd in each unit's source cut code-15 power by 3.5 dB
  at slow but only 1.5 dB at fast, so the spread over corners grew from 4.4 to 6.4 dB.
- Cause: the cascode has only about 0.2 V of overdrive at slow, so the drop across the resistor costs
  slow about twice what it costs fast.
- Fix: no source resistor. The cascode is sized at slow instead. The fast-corner step size that the
  resistor was meant to cut is still open (see ``calibration.rst``).

Cascode-gate ripple near the LV rating
--------------------------------------

- Seen in the carrier bench at fast: with 1.2 pF on casc3 the ripple was 130 mV and the gate driver's
  NMOS saw 1.453 V, 47 mV under the 1.5 V rating.
- Cause: five times the group's Cgd is not enough for a 1.3 V drain swing.
- Fix: 2.0 pF on casc3 and scaled caps on the smaller groups, for 70 mV of ripple and 1.39 V at worst.

Bias hold off its trip point and slow
-------------------------------------

- Seen in a scratch run of the driver alone: the replica's trip point was 150 mV low and the hold's time
  constant was 110 to 150 ns.
- Cause: the long-channel replica devices have another threshold than the signal inverter, and the hold
  resistor was 100 kohm.
- Fix: the replica is re-ratioed and the hold resistor is 24 kohm, for 1 to 52 mV of offset and a 49 to
  84 ns time constant over corners.

Divider bench: long runs and a stalled step
-------------------------------------------

- Seen in the divider bench: ``tran 0.1n`` limits the step to 0.1 ns, so the run took 180 s at tt and
  577 s at slow. A larger step then stopped with 'timestep too small' where a 100 ohm resistor fed the
  buffer inputs.
- Fix: ``tran 1n 3.9u 0 5n`` (the same results within 5 ps in under a minute), and the sources drive the
  kit buffers directly.

Divider: early clocking after div_run
-------------------------------------

- Found by reading the circuit, never seen in a run: div_run from the logic, launched on a reference edge,
  could pass the clock-gate latch before a slow reference edge closes it and clock the ring one period
  early.
- Fix: div_run passes a long-channel delay of 1.6 to 1.7 ns inside ``rz_divider``, and the divider bench
  raises div_run 0.3 ns after a reference edge to show it.

Divider locked after a rate change
----------------------------------

- Found in the design review by working the ring by hand (D6), then seen in the divider bench once it
  changed rate while running: with the plain Johnson ring, divider 5 switched from 0.75 to 0.3 Mb/s
  between its sixth and seventh ring edges pulsed at 2.69 and 3.69 us, six periods apart, and the ring
  held no state of the 20-period cycle in any of the ten periods read after the allowance
  (``rate_change_errors`` 11 at tt, 1.2 and 1.08 V, ``signoff sim signoff/harko.toml divider --corner
  tt`` on the working tree of this change with the former ``rz_divider``).
- Cause: rate only picks the tap. The stages past the old tap hold a delayed copy of the old count,
  so closing the ring at stage 10 can take in a pattern with three runs of ones, and a Johnson ring
  keeps any pattern it holds (here three pulses every 20 periods). Every change to a slower rate can lock
  this way except 3 to 1.5 Mb/s, while changes to a faster rate settle by themselves.
- Fix: stages 4 and 5 take an AND of their neighbour and a NAND of two ring outputs
  (``tspc_dff_and``, a cell of its own). In Johnson terms stage 4 clears a one with zeros on both
  sides and stage 5 fills a run of three zeros or fewer with ones on both sides. No valid state holds
  either pattern, so the four ratios count as before. The bit-level check of the ring
  (``tests/test_divider_ring.py``) finds every one of the 1024 states in the cycle of its tap within
  21 reference periods, and within 16 after a change from a running rate. The divider bench gives
  ``rate_change_errors`` 0 with the fix at tt, slow and fast, 1.08 V included (``signoff sim
  signoff/harko.toml divider`` at each corner, working tree of this change).

Divider operating point lost with the correction terms
------------------------------------------------------

- Seen in the divider bench at slow with the first cut of the correction: gmin stepping, source
  stepping and the transient operating point all failed, and ngspice stopped at the first time point
  with every node of the divider at nan. The operating point of the bench alone failed the same way
  at reltol 1e-5 and at 1e-3, and so did that of one divider on its own at ss, -40 C.
- Cause: not traced. It needs stage 4's correction term to come from its own output through the
  NAND gate and to sit at the bottom of the input stack. With that input tied high, or with the NAND
  fed from stage 6 instead of stage 4, the operating point converged (neither is a fix).
- Fix: the correction term is the upper device of the stack in ``tspc_dff_and`` and the ring
  neighbour the lower one. One divider then converges at tt, ss and ff, -40 and 85 C, the
  operating points of the channel, pulse and average benches at slow (pulse also at fast) converge
  with it, and the divider bench runs at every corner.

Standby current rose with the correction terms
----------------------------------------------

- Seen in the standby bench at fast with the correction in minimum-length devices: the core's
  current with en low rose from 0.4162 to 0.4180 uA, and ``ioff_ua`` from 1.2933 to 1.2943 uA
  (``signoff sim signoff/harko.toml standby --corner fast``, before and with the correction).
- Cause: in reset both PMOS of the NAND that feeds stage 4 and the PMOS of stage 5's correction
  input are off with the whole supply across them. A 0.15 um PMOS leaks 0.70 nA at ff, 85 C.
- Fix: those PMOS are 0.5 um long (0.12 nA each). With only them long the bench still gave
  1.2935 uA, so the other input PMOS of ``tspc_dff_and``, which stage 5 also holds off in reset, is
  0.5 um long as well. One divider in reset at ff, 1.32 V, 85 C now draws 70.08 nA against 70.33 nA
  before the correction (operating point of the cell alone), and the standby bench gives 1.2925 uA
  (core 0.4158 uA, same command, working tree of this change).

Detector too slow upward
------------------------

- Seen in the detector bench: a 2.65 pF hold capacitor at 3 uA settled upward with a time constant of
  about 35 ns (95 ns to 3 mV), and coupling through the follower's gate-source capacitance added 0.8 to
  2 mV of ripple.
- Cause: upward the follower settles with nVt C / I, and no pair of I and C met both 2 mV of ripple and
  80 ns over the corners.
- Fix: a 0.8 pF hold capacitor at 4 uA and a 3 ns RC filter (6 kohm, 0.5 pF) between the follower and
  the comparator, in the detector and the replica alike.

Comparator decisions followed the previous one
----------------------------------------------

- Seen in the comparator bench at slow with 0.25 V common mode: every 0.5 mV decision came out opposite
  to the one before.
- Cause: the NOR gates loaded the StrongARM outputs according to the latch state.
- Fix: two inverters on each side between the StrongARM and the NOR latch.

Comparator offset
-----------------

- Seen in 20 fixed-seed samples of the comparator alone at tt: the first cut had about 4.6 mV of offset
  sigma, because a strong tail ran the input pair at about 0.45 V of overdrive, so the latch's mismatch
  reached the input almost undivided.
- Fix: a weak tail. The offset sigma is now 3.3 to 3.5 mV, still above the 2 mV budget of the architecture (see
  ``calibration.rst``).

Latch metastable at the operating point
---------------------------------------

- Seen in a private standby deck at fast: with comp_clk low from the start the operating point put the
  NOR latch on its metastable solution, drawing 128 uA.
- Cause: the latch holds through reset, and a symmetric latch has that solution at DC. No real latch
  stays there.
- Fix: every bench of the core starts the latch in its 0 state (``.ic`` in ``benches/fixture.spice``).

Logic unknown after a reset that ended before the first clock edge
--------------------------------------------------------------------

- Seen in the channel plot of the first full sign-off run at tt: cal_on and code 1000 came on for one
  reference period at 187 ns, went off at 354 ns, and the search then started again at 520 ns.
- Cause: the bench released rst_n at 11 ns, before the first reference edge at 20.5 ns. In the
  co-simulation rst_n starts at 0 with no falling edge, so the asynchronous resets never fired, and the
  flip-flops and the idle clock gate started unknown until en had passed the synchroniser.
- Fix: the benches hold rst_n low across the first reference edge (released at 30 ns), as a power-on
  reset does. The logic's own Icarus bench already drives rst_n from unknown to 0.

Bench and test traps
--------------------

- The detector bench's carrier amplitude ran away after its last step, because ngspice's B-source
  ``pwl()`` extends its last segment past the final point. The bench gives a far end point.
- In the logic's Icarus bench, Icarus 13's ``$isunknown`` reported 1 on a fully known concatenation, so
  the bench checks ``^{...} !== 1'bx`` instead. With rst_n declared as 0 the flip-flops saw no falling
  edge and never reset, so the bench drives rst_n from unknown to 0 at 1 ns.
- The bench-time table stopped ``.ci/run`` of 08a3acd with exit 1 after a complete sign-off, because
  the calib bench's ``tran`` now takes its stop from a control variable (``$&t_stop``) and
  ``harko/bench_times.py`` read only numbers. It now shows such a stop as set in the run, and the
  ``.ci/run`` of 4ba0890 passed.

Calibration bench cut short by the reset fix
--------------------------------------------

- Seen in the full sign-off run of commit f3fbe38: every calib sample failed with 'no pulse after
  calibration'.
- Cause: with the reset now held across the first reference edge, the search starts one period later
  than it did while the logic started unknown, and the bench stopped at 1.9 us, inside the first pulse.
- Fix: the bench runs to 2.05 us.

Sign-off time-outs on the CI machine
------------------------------------

- Seen in CI on commit 0490992: every channel run and every calib sample stopped at signoff's
  30-minute limit, so ``channel_typical``, ``channel``, ``enable_to_pulse``, ``calibrated_power`` and
  ``calibrated_power_mismatch`` gave no value. The same benches had taken 14 to 20 minutes a run on the
  design machine in the run of commit f3fbe38. The runs that did finish in CI took about four times as
  long as in that run (average bench 1516 s against 364 s).
- Cause: while the stage runs, the driver's edges hold ngspice to steps of about 6 ps at reltol 1e-4, so
  the 1.2 us for which the stage is on during a search cost about 190,000 steps of the whole core (a
  copy of calib sample 1 at tt, run by hand with ngspice's step statistics). The calib bench ran that
  whole sequence, with the logic in d_cosim, for each of its 20 samples.
- Fix: reltol 1e-3, which takes steps of about 14 ps there (the same copy). It moves code-15 power in
  the carrier bench at tt from 3.472 to 3.465 dBm (copies of the carrier run at tt at both tolerances).
  The channel, average, pulse and calib benches integrate with the trapezoidal rule, which took 130,556
  steps of the channel at tt against 185,298 with gear (copies of the channel run at tt, by hand). The
  calib bench runs the search on the core without its divider as a trim search, one short transient for
  each decision (``calibration.rst``), in 30 to 33 s a sample in the run of commit 3dc84af. In that run
  the channel at tt keeps code 5 at -3.95 dBm.

Time reversal in the Icarus shim
--------------------------------

- Seen in the channel and pulse benches after the move to reltol 1e-3: 'Error: time reversal
  (8.54096e-07->8.540891122e-07) in Icarus Shim VPI!' at reference edges, which voids the run.
- Cause: ngspice can reject a step after an input event has already moved the Icarus simulation on,
  and Icarus cannot go back. The shim reports every lead larger than one tick of the Verilog time
  precision, which was 1 ps. The looser tolerance rejects more steps, so leads of a few ps appeared.
- Fix: the logic and the bench top use a 100 ps precision, the largest step of the benches. A lead of up
  to one rejected step is then within one tick. The logic's outputs still leave at the analog time of
  the clock edge plus the d_cosim delay: in the channel at tt of the run of commit ae1c6cd, cal_on and
  the code bits switch 0.40 to 0.47 ns after the reference source's mid-edge, with no step of 100 ps.

Divider bench stalled at the looser tolerance
---------------------------------------------

- Seen in the divider bench at tt and fast in a full ``signoff run`` after the move to reltol 1e-3: 'Timestep too small' at 2.35
  to 3.52 us in a reference buffer of the bench, with gear and with the trapezoidal rule alike.
- Cause: not traced further. The same deck ran every corner at reltol 1e-4 without a stall. Series
  resistors on its sources made the slow corner take about nine minutes instead of one (``signoff sim``
  of the divider at slow), so they were taken out again.
- Fix: the divider deck sets its own reltol. At 1e-4 it stalled again at the crossing ff, 1.08 V,
  85 C (603.6 ns, same buffer), so it is now 1e-5, which ran that corner without a stall in 179 s
  (scratch copy of the deck, ``signoff sim signoff/crossings/harko.toml``). The case is kept as the
  row divider_ratios_fast_low.

Drawn driver dead at the slow corner
------------------------------------

- Seen in the sign-off of commit 9e7c038: with the drawn pa_driver extracted, code-15 power at slow
  was -68.1 dBm (3.34 dBm at tt). At ss, 1.08 V, -40 C the first inverter's output x1 swung only 0.25 to
  0.84 V, so the NOR output x2 stayed between 0.47 and 1.1 V and x3 and drv never switched. The wakeup
  bench of ``signoff/pa_driver.toml`` still passed, because a carrier that never appears also settles at
  once.
- Cause: the Metal3 tracks of x1, x2 and x3 lay side by side in every routing channel, which put 7.6 fF
  across the NOR and 9.6 fF across the first buffer, each multiplied by the stage's gain. The first
  inverter (2u/1u) and the NOR's single 1u pull-down had no margin left for that load at slow. Removing
  only those coupling capacitors from the extracted netlist restored a full swing (scratch deck of the
  driver alone into 300 fF at slow).
- Fix: the layout script orders each channel so that every carrier net (in, x1, x2, x3, drv) has a
  quiet neighbour, which cuts x1 to x2 below 1 fF. That alone was not enough (x2 still swung only 0.38
  to 1.07 V). The input inverter and its header and footer are three times wider, the NOR's PMOS pair
  6u and its x1 pull-down 1.5u, and buf1's NMOS 4u, which brings drv's duty cycle to 0.52 to 0.54 at the
  three corners and keeps a full swing at slow down to a 0.25 V carrier at rf_in (scratch deck of the
  extracted driver alone into 400 fF). The wakeup post now fails when an output settles under -20 dBm.

Code lines kicked over vdd in the drawn stage
---------------------------------------------

- Seen in the carrier bench at fast after the driver was mended (``signoff sim signoff/harko.toml
  carrier --corner fast``): rating_lv read 1.509 V against 1.5 V. The worst pair was code15_2
  against ground on a NAND NMOS of the stage's gate drivers, at a turn-on, 0.19 V over vdd.
  Driving the code bits from kit buffers instead of bare tie cells, as the logic's flip-flops would,
  left it at 1.513 V.
- Cause: in the drawn stage the code2 track lay between the casc2_b and casc3_b tracks, 15 fF to
  each, and both NAND outputs swing rail to rail at each pulse edge.
- Fix: the stage's layout script puts the code tracks together at one end of each channel, next
  to the NAND stack nodes and vcasc, and their Metal4 columns first. Code to casc_b coupling is now
  under 4 fF.

The driver rings through the bond wires at fast and cold
--------------------------------------------------------

- Seen at the crossing fast_cold_high (ff, 1.32 V, -40 C, passives bcs) in the quiet bench
  (``make crossings`` on a clone of commit ead46eb): after the kick the output held 0.68 dBm
  with no carrier, against -40 dBm (driver_stability). x1 swung 0.37 to 0.87 V at 1.10 GHz while the
  driver's input stayed within 11 mV, and vdd inside the bonds swung 1.23 to 1.41 V. The other four
  crossings and the three sign-off corners give -126 dBm or less.
- Cause: a loop through the ground bond. The stage's current lifts the core's vss through 1 nH, the
  self-biased first inverter sits at its trip point with its input held to the board's ground by the
  coupling capacitor and the 50 ohm source, so it amplifies the lift, and three inversions later drv
  turns the stage off. Scratch runs of the same bench at the same corner: with the bonds cut to 1 pH
  the output was -157 dBm; with the schematic driver instead of the extracted one it was still
  -2.69 dBm, so the layout is not the cause; an ideal 40 pF from vdd to vss gave 1.10 dBm, 40 pF from
  vdd_pa to vss -4.66 dBm, and both -3.82 dBm.
- Fix: the stage, its gate drivers, the match and the RF pad loads return to a ground pad of their
  own, vss_pa, while the driver, casc_bias and the calibration stay on vss. With vss_pa through its
  own 1 nH and 0.5 ohm the quiet bench gives -168.9 dBm at that corner (``signoff sim
  signoff/harko.toml quiet --corner fast --at temp=-40``), and the case is kept as the row
  driver_stability_cold. A decoupling capacitor alone did not break the loop.

Code-15 power under the limit at slow and hot
---------------------------------------------

- Seen at the crossing slow_hot (ss, 1.08 V, 85 C, passives wcs) in the carrier bench (``make
  crossings`` on a clone of commit ead46eb): -2.24 dBm at code 15 against -1 dBm (pout_code15), with
  drain efficiency 22.1 %. At the slow corner of the sign-off (ss, 1.08 V, -40 C) it is -0.46 dBm.
- Cause: the units are sized at the slow, cold corner, as the specification asks, and casc_bias
  already holds vcasc near its top at slow, so nothing is left to make up the mobility that the
  switches and cascodes lose at 85 C.
- With the replica at 14 times and the wider pass of casc_bias (commit d605542) the same corner
  gives -1.59 dBm (``crossings.rst``), and -1.67 dBm once the drain straps were drawn.
- Cause, read from the carrier bench's raw files: the switches and the supply leave room (cascode
  sources about 30 mV over ground while on, drain never under 0.42 V). The cascode current is set
  by vcasc, which sat 38 mV under vdd at 85 C and 49 mV at -40 C. At ss and 1.08 V the pass is in
  triode and carries nothing but the flat bleeder (125 to 140 uA), so the drop is the bleeder
  current over the pass's conductance. An ideal vcasc at vdd gave -0.44 dBm at slow_hot.
- Fix: the bleeder follows the corner. Its mirror takes the current of a PMOS diode over an NMOS
  diode across vdd, held to twice a copy of the flat reference and less another copy, so it gives
  112 uA at tt and 204 uA at fast and turns off at ss and 1.08 V. Code 15 is -0.47 dBm at slow_hot
  and 1.38, 2.51 and 1.84 dBm at slow, tt and fast (``signoff sim`` of the carrier bench at those
  corners, working tree of the fix). A wider pass and a diode-pair bleeder without the
  subtraction were tried first and not kept (``crossings.rst``, Code-15 power at slow_hot).

Bleeder that follows the corner too steep at fast
-------------------------------------------------

- Seen at the crossing fast_passives_wcs (ff, 1.32 V, 85 C, passives wcs) in the carrier bench
  (``signoff sim signoff/crossings/harko.toml carrier --corner fast_passives_wcs``) on the first
  bleeder that follows the corner: -1.83 dBm at code 15 and 18.3 % of drain efficiency, against
  0.05 dBm and 23.1 % with the flat bleeder on the same tree (code-15 chain). Every sign-off row had passed on that tree,
  with code 15 at 1.04 dBm and 26.0 % at fast.
- Cause: the bleeder was a copy of the diode pair's current less a flat copy, and a difference
  of two currents grows faster than either. It gave 342 uA at fast against 141 uA at tt. The pass
  gives three times Xcs's current at balance, so a larger bleeder makes Xcs carry more and sense
  settle further over sense_ref, and the loop holds vcasc lower (0.941 against 0.989 V at fast).
- Fix: Xbs_lim, a copy of the nb diode at twice its width, holds the pair to twice the flat
  reference, and the bleeder is 112 uA at tt and 204 uA at fast. The same crossing now gives
  -0.70 dBm and 21.1 %. The pair's knee is soft near tt, so the bleeder is still 1.8 times larger
  at fast.

Pulses at fast start 2.6 dB high
--------------------------------

- Seen by reading the channel runs of the sign-off of commit 96d2380 (``channel.raw`` at slow, tt and
  fast, envelope over each carrier period): each data pulse at fast started at 302 mV against 225 mV
  settled, 2.6 dB high, and stayed more than 0.5 dB off for 38 to 39 ns of its 162 ns. At tt the
  start was 0.9 dB high for 24 to 25 ns, and at slow 0.05 dB. In the channel runs of ``.ci/run`` of
  commit d605542 each pulse at fast (code 7) peaked 3.0 dB over its settled amplitude and was more
  than 1 dB off for 28.8 to 29.1 ns, at tt (code 6) 1.8 dB for 19 to 20 ns, and at slow not at all.
  The calibration reads the settled part of each trial, so the data pulses at fast carried
  0.45 dB more than the calibrated power (row pulse_vs_cw).
- Read first, without finding the cause: the stage's supply current follows the envelope, the
  driver's input moves by less than 25 mV through the pulse, and the vcasc bench's droop figure
  shows vcasc 8 % low at a pulse start.
- Read next, on a copy of the pulse run at fast (code 15) with more nodes saved and rerun with
  ngspice. Means over two carrier periods from the edge:

  .. list-table::
     :header-rows: 1

     * - After the edge
       - Envelope
       - vcasc
       - casc3
       - Feed inductor
       - drv
       - Driver input
     * - 0 to 2 ns
       - rising
       - 0.931 V
       - 0.685 V
       - 2.19 mA
       - 0.549 V
       - 0.674 V
     * - 8 ns
       - +1.79 dB
       - 1.101 V
       - 1.098 V
       - 5.40 mA
       - 0.693 V
       - 0.664 V
     * - 16 ns
       - +1.51 dB
       - 1.073 V
       - 1.070 V
       - 5.13 mA
       - 0.692 V
       - 0.663 V
     * - 24 ns
       - +1.05 dB
       - 1.040 V
       - 1.037 V
       - 4.83 mA
       - 0.691 V
       - 0.663 V
     * - 40 ns
       - +0.23 dB
       - 0.998 V
       - 0.996 V
       - 4.38 mA
       - 0.691 V
       - 0.663 V
     * - settled
       - 0
       - 0.989 V
       - 0.986 V
       - 4.23 mA
       - 0.692 V
       - 0.665 V

  vcasc dips for about 2 ns as the cascode gates take their charge and then rises 11.3 % over its
  continuous-wave level, and the envelope's excess follows it in time and size. casc[k] follows
  vcasc within 3 mV. The feed inductor's current, the average drain (1.28 to 1.30 V), vss_array,
  drv, the driver's input and x1 stay flat or follow the envelope. The vcasc bench's droop figure
  reads the dip and missed the rise.
- Cause: the gated mirrors of casc_bias. Their drains rest at vdd between pulses and fall to about
  0.4 V at each pulse start, which couples onto pref through the mirrors' gate capacitance. In a
  scratch deck of the cell alone pref fell 48 mV at fast, 34 mV at tt and 10 mV at slow and took
  30 to 40 ns to recover, and meanwhile the loop regulated the replica to the larger mirror
  current. With the cascode gates held at vcasc through the wake, so that no charge is taken at the
  edge, vcasc still peaked at 1.106 V (``casc_bias.rst``, attempt 5).
- Fix: Xpref_cancel, a 9u by 0.5u PMOS with gate on pref and channel on run, which puts the opposite
  charge on pref at each run edge (``casc_bias.rst``, Pulse start). At code 15 the envelope peaks
  +0.02 dB over its settled level at fast and +0.09 dB at tt, against +1.79 and +1.05 dB before, and
  vcasc is 0.088 % off 20 ns after a pulse start at fast against 7.19 % (``signoff sim
  signoff/harko.toml pulse --corner fast``, the same at tt, and the vcasc bench at fast, working tree
  of the fix). In the channel bench the data pulses are within 0.1 dB of their settled level from
  about 11 ns after the edge at fast and tt, and pulse_vs_cw reads +0.084 dB at fast and +0.046 dB at
  tt against +0.48 and +0.23 dB in ``.ci/run`` of commit 08a3acd (``signoff sim signoff/harko.toml
  channel --corner fast``, the same at tt, working tree of the fix). What is left at fast is a settled
  difference: the data pulses at code 6 settle at -4.38 dBm, and the trial at code 6 ends at -4.47
  dBm. It was not looked into.

Code step over 1.4 dB at tt and fast
------------------------------------

- Seen in the sign-off of commit 96d2380 (code_step bench): 1.47 dB at tt and 1.51 dB at fast
  between codes 5 and 6, against 1.4 dB.
- Cause: code-15 power was 3.1 to 3.4 dBm at tt and fast, so -4 dBm fell low in the code range,
  where one code is a large step. At slow the loop of casc_bias was at its top (the pass fully on
  and 47 mV under vdd), so lowering the replica's ratio alone took slow under pout_code15
  (``casc_bias.rst``, code step attempts 1 and 2).
- Fix: the replica at 14 times the reference, and the pass and its diode three times wider, so
  that slow keeps its level while tt and fast fall to about 2.4 dBm. code_step gave 1.24, 0.92 and
  1.26 dB at tt, slow and fast, and code-15 power -0.21 dBm at slow (``signoff sim
  signoff/harko.toml carrier code_step --corner tt,slow,fast`` on the working tree of the fix).

Detector trip at the edge of its row after the cascode bias change
------------------------------------------------------------------

- Seen in ``.ci/run`` of commit d605542 and its crossings: with casc_bias at 14 times the trip read
  219.8 mV at slow, 0.2 mV under the 220 mV limit, and 222.2 mV at ff, 1.08 V, 85 C; the ripple
  there read 2.10 mV and settling up at ff with passives wcs 83.2 ns, both over their rows.
- Cause: the stage's harmonics set how far the peak that the detector follows stands from the
  fitted fundamental, and the new cascode level changed them, so the trip moved up by 2 to 5 mV.
  The ripple and settling rows are read at the codes on either side of the trip, so they moved
  with it.
- Fix: the replica at 3.3 times the detector's density (21.65u devices in place of 22.5u), which
  takes the trip 3 to 4 mV down. At the four crossings that give a figure it reads 213.2 to
  218.3 mV with ripple and settling met (``crossings.rst``); slow_hot still gives no figure.

Envelope at the fast corner, read at the review
-----------------------------------------------

- Seen in the channel run at fast of ``.ci/run`` of commit 3e83e78 (drawn with ``python -m
  harko.plot_channel`` into a scratch file) and its pulse run at fast: the first calibration trial
  (code 8) starts at about 340 mV against 245 mV settled, and the pulse bench at code 15 at about
  520 mV against 420 mV. The one-period envelope also shows a short tick at each turn-off, no
  higher than the settled level.
- Cause: the pulse-start overshoot above. The tick was not looked into and may be the envelope's
  window straddling the turn-off.
- Fix: Xpref_cancel in casc_bias, as above. The first trial at fast (code 8) now peaks 0.01 dB over
  its settled 246 mV (``signoff sim signoff/harko.toml channel --corner fast``, working tree of the
  fix).

Second wake-up started from a pumped detector
---------------------------------------------

- Seen in the calib bench's rewake case at slow (``signoff sim signoff/harko.toml calib --corner slow
  --at rewake=1 --samples 0`` on the working tree after 8f0c8e7, before the fix): with sdet, srep
  and both followers' hold nodes left at 0.65 V before cal_on, the first comparison, 250 ns after
  cal_on, read the detector 1.21 mV above the replica, with both nodes still slewing. Bit 3 was
  dropped and the search ended at code 7, at -6.08 dBm against the -5.5 dBm limit.
- Cause: cal_bias turned both follower sinks off with cal_on and nothing held the hold nodes. After
  ready each data pulse pumps the detector up (81 mV in the first pulse at slow, read from a
  channel run at the design review), so after a few hundred pulses the next wake-up starts with the
  detector above the replica's own float level (0.52 V at slow). From there both nodes slew down on
  their 2 uA sinks at the same rate, and neither has reached its level by the first strobe. A second
  wake-up is the normal use of the macro.
- Fix: while cal_on is low, cal_bias opens both followers' drains and clamps both hold nodes to vss
  (``calibration.rst``, Hold between wake-ups). The same case then keeps bit 3 with a margin of
  -28.8 mV and ends at code 10, -3.29 dBm (the same command on the tree with the fix). It is kept
  as the row calibrated_power_rewake at every corner.

Array ground on a thin spine
----------------------------

- Seen at the design review of the drawn core, by hand from ``layout/pa_stage.tcl``: every row's
  vss strap joined one 0.6 um Metal4 spine, about 7 ohm common to all 15 units, and the drain ran on
  a 2 um Metal5 spine, about 2.6 ohm. The capacitance-only extraction carries neither, so no bench
  could see it, and 13 ohm of common source resistance had once cost 3.5 dB at slow.
- Cause: the array's straps were drawn for capacitance, on the same metals as the routing, and the
  simulated netlist had no wire resistance to show what they cost.
- Fix: ground and drain on TopMetal1 straps and TopMetal2 spines on both sides of the array, ports
  on TopMetal2, and the remaining path (94 and 105 mohm, ``layout.rst``) carried as series resistors
  at the stage's ports. Code 15 at slow went from -0.21 to -0.30 dBm, nearly all of it from the
  straps' added drain capacitance (``signoff sim signoff/pa_stage.toml carrier --corner slow`` on the
  working tree after 8f0c8e7).

Sign-off time from finger-by-finger extraction
----------------------------------------------

- Seen in ``.ci/run`` of 8f0c8e7 on a slower 8-core machine: 96 minutes, 685 CPU-minutes, one channel
  run up to 48 minutes, against CI's limit of 120.
- Cause: the sign-off's extraction writes the stage as 316 one-finger devices, 108 of them dummies,
  and every bench that holds the stage solves all of them.
- Fix: ``layout/extract.tcl`` merges parallel fingers into one instance with ``m``, and every
  configuration simulates that netlist. One channel run at tt took 412 s against 1331 s
  (``signoff sim signoff/harko.toml channel --corner tt`` on a clone of 8f0c8e7, and on a clone of
  d74a71b with the merged extraction, the latter beside five other runs).

The idle deck of the model stalled at 3 Mb/s
--------------------------------------------

- Seen in the model bench's first idle deck at tt, with the divider at rate 00: ngspice stopped on
  a time step that was too small after 444 points. With ``.option reltol=1e-5``, as in the divider
  bench, it ran but took 118 s against 59 s.
- Cause: the stall of a reference buffer that the divider bench also meets at reltol 1e-3 (its
  deck's comment).
- Fix: the idle deck runs the divider at rate 11 (0.3 Mb/s) with the sign-off's tolerance, and
  checks that its ten-stage ring turns at least three times in the three reference periods that
  it averages (``benches/model_idle.sp``).

A planted fault that the model did not catch
--------------------------------------------

- Seen in the model bench's chain at tt on a copy with casc_bias's reference resistor drawn 15 um
  instead of 150 um: idle power rose from 13.7 to 38.3 uW and the code-15 pulse from 984 to
  1238 pJ, so the ratio of 0.3 to 3 Mb/s stayed near 12 %, under the rate_scaling row's 13 %.
- Cause: with a code-15 pulse of about 1 nJ the ratio passes 13 % only with more than about 55 uW
  of idle power, and the larger reference also raises the pulse energy, which pulls the ratio down.
- Fix: the planted fault is the run gate of casc_bias on en instead of on the pulses
  (``tests/faults/casc_run_on_en.patch``). The chain on that copy drew 384 uW between pulses at tt.

The model's comparator could not decide at slow
-----------------------------------------------

- Seen in the ``.ci/run`` of c29ec57: the model bench stopped at slow with "undecided at step 0"
  in its comparator run (oa - ob = 3 mV at 9 ns), so rate_scaling and model_agreement had no slow
  figure and the casc_bias fault could not be judged.
- Cause: the run used the comparator_offset deck at the nominal corner, where the comparator has
  no mismatch and its first trial input is exactly zero. At the slow corner's common mode
  (0.229 V) a balanced StrongARM is still undecided 9 ns after the strobe.
- Fix: the model bench reads the offset of one fixed-seed mismatch sample (the kit's mismatch
  models with the header's seed), as the comparator_offset bench defines it: 0.79, 1.02 and
  0.43 mV at tt, slow and fast (``signoff sim`` of the model bench on dd55bd7).

The mutation tests would have passed every mutation
---------------------------------------------------

- Seen on a copy while the logic and model tests were added: ``tests/test_mutations.py`` copies
  only ``harko/`` and ``tests/``, and the new ``tests/test_logic.py`` errored there for want of
  ``rtl/`` and ``model/``. pytest then exited 1 for every mutation, which counts as caught.
- Cause: a collection error in an unrelated test looks the same as a failed test to the check.
- Fix: the mutated runs leave out the logic and model tests, as they already left out the RTL
  bench.

Comparator offset over its row at fast
--------------------------------------

- Seen when the comparator_offset bench ran at the trip's common mode of each corner (``signoff
  sim signoff/harko.toml comparator_offset --corner C --at vcm=V --samples 50`` on commit 062b254):
  1.75 mV at slow and 0.23 V and 2.36 mV at fast and 0.38 V, against 2 mV. The row had run at tt
  and 0.30 V alone (1.61 mV).
- Cause: the 8 um2 input pair set most of the offset, and at fast the pair runs at the least
  overdrive that the corners give it.
- Fix: a 16 um2 pair (32u/0.5u) and cross-coupled NMOS of 2u/0.2u, with rows at slow and fast:
  1.25, 1.12 and 1.59 mV at slow, tt and fast (``calibration.rst``). The wider pair alone left
  slow samples undecided near their trip 9 ns after the strobe, so the wider NMOS speeds the
  regeneration and the offset bench reads a step still undecided at 9 ns again at 40 ns.

Idle power of the divider and logic at fast after the ring correction
---------------------------------------------------------------------

- Seen in the model bench of the ``.ci/run`` of e1e2da9: ``idle_logic_uw`` (the divider and the
  synthesised harko_cal in RUN at 0.3 Mb/s, model idle deck) is 0.86, 0.63 and 6.16 uW at tt, slow
  and fast, against 0.86, 0.63 and 2.14 uW before the self-correcting ring. The model's idle power
  at fast is 22.0 uW (18.0 uW before), inside the 32 uW of the plan, and rate_scaling reads
  11.14 % at fast against 13 %.
- Cause: not traced. The divider bench's own power at fast moved only from 1.15 to 1.16 uW, so the
  4 uW appear only with the model's idle deck.
- Fix: none yet.

Every calibration decision ran on to the read
---------------------------------------------

- Seen in the ``.ci/run`` of e1e2da9: the calib bench took 268.8 CPU-minutes, 16 transients a
  sample against 4 to 6, each log saying "not latched 10 ns after the strobe".
- Cause: with the 16 um2 comparator pair the losing output takes more than 10 ns to reach its
  rail, so the bench's early stop never held and every decision was simulated again up to the read.
  The decisions and codes were right, only slow.
- Fix: the early stop reads the latch 20 ns after the strobe. The ``.ci/run`` of 167c739 took
  65.0 CPU-minutes for calib, 4 or 5 transients a sample, with every figure unchanged.

Envelope dip at the first code step of the search
-------------------------------------------------

- Seen in the channel plot at fast of the ``.ci/run`` of 167c739 (``python3 -m harko.plot_channel``
  on its run folder): at the step from code 1000 to 0100 (0.85 us) the envelope dips to about
  90 mV for a few nanoseconds. The channel raw file at tt (``signoff sim signoff/harko.toml channel
  --corner tt`` on commit 062b254) shows code 0000 for 66 ps there, because code3 falls before
  code2 rises through their buffers.
- Cause: two code bits change at one edge, so the stage passes through 0000 for an instant. Every
  other step of the search changes one bit or adds a bit.
- Fix: none. The dip ends within a few nanoseconds and the decision is read 83 ns later, so the
  search is unaffected. A code register that changes its bits in one order is not built.

Detector ripple over its row at ss, 1.08 V, 85 C after the pref charge cancel
------------------------------------------------------------------------------

- Seen in ``signoff sim signoff/crossings/harko.toml detector --corner slow_hot`` on commit
  33d5137: ripple 2.12 mV against 2 mV, with the trip (217.6 mV) and both settling times within
  their rows. The same bench on the working tree committed as 54f72cc had given 1.76 mV (``crossings.rst``).
- Cause: Xpref_cancel in casc_bias. The same bench on the 33d5137 tree with the casc_bias of
  54f72cc, which has no Xpref_cancel, gave 1.59 mV. How the cancel raises the ripple at that
  corner was not read from the waveforms. At the sign-off corners the ripple on 33d5137 is 1.44,
  1.29 and 1.92 mV at tt, slow and fast (``.ci/run`` of 33d5137).
- Fix: none yet; pending as ``crossing_slow_hot_ripple``.
