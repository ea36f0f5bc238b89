Crossings
=========

The sign-off holds every row at three corners: tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, passives
wcs) and fast (ff, 1.32 V, 85 C, passives bcs). The specification's ranges also allow the crossings
that those three leave out, so each block's shortest bench was run once at five more corners,
defined in ``signoff/crossings/harko.toml`` (table below).

The figures on this page are from the commits that each section names. The stage's ground and
drain on the top metals, the merged extraction and the switched follower drains of cal_bias came
later (commit 08a3acd), and the crossings have not been run again since.

The corners are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Passives
   * - slow_hot
     - ss
     - 1.08
     - 85
     - wcs
   * - fast_hot_low
     - ff
     - 1.08
     - 85
     - bcs
   * - fast_cold_high
     - ff
     - 1.32
     - -40
     - bcs
   * - slow_passives_bcs
     - ss
     - 1.08
     - -40
     - bcs
   * - fast_passives_wcs
     - ff
     - 1.32
     - 85
     - wcs

Two sets of runs make the table. ``make crossings`` on a clean clone of commit ead46eb ran
``signoff sim signoff/crossings/harko.toml BENCH --corner`` with the five corners for the carrier,
wakeup, quiet, vcasc, detector, comparator and divider benches. After casc_bias moved to a replica
at 14 times the reference (commit d605542, ``casc_bias.rst``), the five benches that hold casc_bias
were run again on that tree with::

    signoff sim signoff/crossings/harko.toml carrier quiet vcasc detector --corner CROSSINGS -j 8
    signoff sim signoff/crossings/harko.toml wakeup --corner CROSSINGS -j 5

where CROSSINGS is slow_hot,fast_hot_low,fast_cold_high,slow_passives_bcs,fast_passives_wcs. The
table gives those figures; the comparator and divider rows, whose benches hold no casc_bias, are
from ead46eb. The detector rows are from commit 224fd89, whose replica runs at 3.3 times the
detector's density (``calibration.rst``), run with ``signoff sim signoff/crossings/harko.toml
detector --corner fast_hot_low,fast_passives_wcs,slow_passives_bcs,fast_cold_high -j 4`` on a
scratch copy of that tree. The driver and the stage are the extracted cells. The quiet runs of d605542 have the
stage's own ground pad (see the end).

Results
-------

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Limit
     - slow_hot
     - fast_hot_low
     - fast_cold_high
     - slow_passives_bcs
     - fast_passives_wcs
   * - pout_code15 (carrier), dBm
     - at least -1
     - **-1.59**
     - 1.45
     - 2.69
     - -0.17
     - 0.14
   * - drain_efficiency (carrier), %
     - at least 20
     - 23.9
     - 33.2
     - 32.7
     - 29.0
     - 23.5
   * - rating_lv (carrier), V
     - at most 1.5
     - 1.20
     - 1.20
     - 1.43
     - 1.24
     - 1.43
   * - rating_hv_soa (carrier), V
     - at most 3.0
     - 1.66
     - 2.03
     - 2.70
     - 1.83
     - 2.24
   * - power_span (carrier), dB
     - at least 18
     - 22.1
     - 21.8
     - 21.9
     - 22.1
     - 22.0
   * - driver_startup (wakeup), ns
     - at most 150
     - 24.1
     - 16.6
     - 19.9
     - 17.6
     - 37.3
   * - driver_stability (quiet), dBm
     - at most -40
     - -157.2
     - -150.7
     - -178.8
     - -159.2
     - -146.4
   * - driver_stability_cold (quiet at -40 C), dBm
     - at most -40
     - -155.9
     - -158.4
     - -178.8
     - -159.2
     - -153.3
   * - vcasc_startup (vcasc), ns
     - at most 150
     - 26.0
     - 54.2
     - 29.3
     - 20.6
     - 67.2
   * - vcasc_recovery (vcasc), %
     - at most 0.5
     - 0.21
     - **2.83**
     - **0.99**
     - 0.01
     - **8.24**
   * - vcasc_ringing (vcasc)
     - at most 1
     - 0
     - 1
     - 0
     - 0
     - 0
   * - detector_trip (detector), mV
     - 212.4 to 220
     - no figure
     - 218.3
     - 214.2
     - 214.5
     - 213.2
   * - detector_ripple (detector), mV
     - at most 2.0
     - no figure
     - 1.47
     - 1.35
     - 1.09
     - 1.23
   * - detector_settle_up (detector), ns
     - at most 80
     - no figure
     - 59.5
     - 40.0
     - 46.5
     - 55.4
   * - detector_settle_down (detector), ns
     - at most 250
     - no figure
     - 207.0
     - 201.7
     - 202.8
     - 218.0
   * - comparator_decision (comparator), ns
     - at most 10
     - 5.42
     - 3.64
     - 2.41
     - 5.19
     - 2.76
   * - comparator_hold (comparator)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - divider_ratios (divider)
     - 0
     - 0
     - no figure
     - 0
     - 0
     - 0

On ead46eb, with the replica at 16 times, the figures that moved were: pout_code15 -2.24, 1.72,
3.68, -0.70 and 1.34 dBm; vcasc_recovery 1.07, 0.70, 1.75, 0.29 and 8.15 %; detector_trip no
figure, 221.3, 216.8, 216.3 and 217.4 mV; detector ripple 0.99 to 1.70 mV and settling up 42.2 to
69.3 ns, all met; and driver_stability 0.68 dBm at fast_cold_high with one ground pad.

What missed
-----------

- **pout_code15 at slow_hot**: -1.59 dBm (-2.24 dBm on ead46eb). The units are sized at slow and
  cold, and at 85 C the switches and cascodes lose mobility that vcasc, already at its top there,
  cannot make up. Mended by a bleeder in casc_bias that turns off at ss and 1.08 V, which gives
  -0.47 dBm (section below, ``failures.rst``).
- **driver_stability at fast_cold_high** on ead46eb: a 1.1 GHz loop through the shared ground bond
  (``failures.rst``). Mended: the stage, its gate drivers and the match now return to a ground pad
  of their own, vss_pa. The case is kept as the row driver_stability_cold (quiet bench at fast
  with -40 C), and every crossing now gives -146 dBm or less.
- **vcasc_recovery** misses at three of the five crossings, as it does at tt and fast. It stays
  pending as before; 8.24 % at fast_passives_wcs is its worst figure.
- **detector rows at slow_hot** have no figure. The bench's staircase stops at code 11, under the
  trip at that corner. On ead46eb the detector-to-replica difference fell from -38.1 to -26.9 mV
  between codes 10 and 11, and a line through those two points crosses zero near 226 mV. That is
  an extrapolation, not a figure, and the case goes with crossing_slow_hot_power, whose low power
  is what the staircase does not reach. With the bleeder that follows the corner the bench gives
  a trip of 217.5 mV there (section below).
- **detector rows at fast_hot_low and fast_passives_wcs** on d605542, with the replica at 3.2 times
  the detector's density: the trip read 222.2 mV at fast_hot_low against 220 mV (221.3 mV on
  ead46eb), the ripple 2.10 mV there against 2.0 mV, and settling up 83.2 ns at fast_passives_wcs
  against 80 ns. Mended by the replica at 3.3 times (commit 224fd89): the trip moves down by 3 to
  4 mV, so it falls between other codes and the ripple and settling readings, taken at the codes
  on either side of the trip, moved with it. 21.5u (3.35 times) took fast_passives_wcs to 212.1 mV,
  under the row, so 21.65u was chosen between the two; the margins at the crossings are 0.8 mV at
  fast_passives_wcs and 1.7 mV at fast_hot_low.
- **divider_ratios at fast_hot_low** had no figure on ead46eb: ngspice stopped at 603.6 ns with
  'timestep too small' in the bench's reference buffer (a kit cell, ``xbuf_ref1``), the trap that
  the deck's reltol of 1e-4 worked round at the three sign-off corners. Mended: the deck now sets
  reltol 1e-5, and a copy of it with that tolerance gave no ratio error at that corner. The case is
  kept as the row divider_ratios_fast_low (fast with 1.08 V).

Code-15 power at slow_hot
-------------------------

The carrier bench on the working tree before this change gave -1.67 dBm at slow_hot and -0.30 dBm
at slow (``signoff sim signoff/crossings/harko.toml carrier --corner slow_hot`` and ``signoff sim
signoff/harko.toml carrier --corner slow``), 0.08 dB under the d605542 figures above because of
the drain straps. What limits the power was read from the two raw files (harko/rawfile.py, 25 to
50 ns, code-15 chain):

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - slow_hot
   * - vcasc (V), vdd 1.08 V
     - 1.031
     - 1.042
   * - Pass gate pa (V)
     - 0.509
     - 0.515
   * - sense over sense_ref (mV)
     - 169
     - 239
   * - Pass current, equal to the bleeder's (uA), through 0 V sources in a copy of the cell
     - 140
     - 125
   * - Cascode sources while the switch is on, lowest (mV)
     - 31
     - 33
   * - Array drain, lowest and highest (V)
     - 0.42, 1.74
     - 0.51, 1.64
   * - Array drain, fundamental (V)
     - 0.67
     - 0.57
   * - drv, lowest and highest (V), duty
     - -0.03, 1.11, 0.56
     - -0.02, 1.10, 0.56
   * - Stage supply current (mA)
     - 2.93
     - 2.67

The switches are not the limit, since the cascode sources sit about 30 mV over ground while they
conduct. Nor is the supply, since the drain never comes within 0.4 V of ground, and the driver
swings rail to rail with the same duty at both temperatures. The cascodes are saturated and their
current is set by vcasc. The pass carries the bleeder and nothing else (the coupled current
averages out), and with pa near 0.51 V it is in triode, so vcasc sits one bleeder current times
the pass resistance under vdd: 49 mV at slow, 38 mV at slow_hot. The replica is still short of its
reference at both corners (sense 169 and 239 mV over sense_ref).

The sensitivity to vcasc was read with casc_bias replaced by an ideal source on the code-15 chain
of ``signoff/pa_stage.toml`` (``signoff sim`` of a scratch configuration with the slow_hot corner
added, which gives the same -1.67 dBm as the carrier bench). vcasc at vdd gave -0.44 dBm at
slow_hot and 1.42 dBm at slow, and vdd plus 50 and 100 mV gave 0.84 and 1.75 dBm at slow_hot. The
38 mV of pass drop is therefore worth 1.2 dB at slow_hot, and closing it is enough for the row.
At vcasc equal to vdd the replica is still short of its reference at slow_hot, so the loop stays
at its top there and the power is then set by the units alone.

The attempts were screened on the same chain (code 15 in dBm; bleeder current at tt, slow,
slow_hot and fast in uA where it was read):

.. list-table::
   :header-rows: 1

   * - Variant of casc_bias
     - slow_hot
     - slow
     - tt
     - fast
   * - Before (flat bleeder, 141, 140, 125, 137 uA)
     - -1.67
     - -0.30
     - 2.34
     - 2.42
   * - Pass and its diode three times wider (432u and 144u)
     - -1.34
     - -0.04
     -
     -
   * - Flat bleeder at half width
     - -1.07
     - 0.37
     -
     -
   * - Flat bleeder at a quarter
     - -0.72
     - 0.94
     -
     -
   * - No bleeder
     - -0.46
     - 1.38
     -
     -
   * - Bleeder from an LV PMOS and LV NMOS diode pair (91, 15, 38, 217 uA)
     - -0.82
     - 1.15
     - 2.65
     - 1.75
   * - Bleeder from an LV PMOS and HV NMOS diode pair (79 uA at tt, 26 uA at slow_hot)
     - -0.70
     -
     - 2.75
     -
   * - Diode pair less a flat copy, 18u bleeder (141, 0, 9, 342 uA)
     - -0.54
     - 1.38
     - 2.34
     - 1.04
   * - The same with the pair held to twice the copy, 24u bleeder (112, 0, 1, 204 uA), kept
     - -0.47
     - 1.38
     - 2.51
     - 1.84

The attempts in order:

1. A wider pass. With the diode widened with it the pass keeps three times Xcs's current at
   balance, but its overdrive falls as its width grows, so its conductance at the top grows only
   as the square root of the width. vcasc rose by 10 mV at slow_hot, to 1.052 V, and code 15 to
   -1.34 dBm. Not kept, and not run on the full benches.
2. A bleeder from a diode pair across vdd, whose current falls with the supply and the
   thresholds. The flat bleeder's figures show the level that slow_hot needs: at half width it gave
   -1.07 dBm, at a quarter -0.72 dBm. With LV devices the pair gave 38 uA at slow_hot against
   91 uA at tt, a ratio of 0.41, because at 85 C both thresholds fall. At 91 uA the loop at tt
   settles higher (2.65 dBm, 0.3 dB over the flat bleeder), and a pair sized for 140 uA at tt
   would give about 58 uA at slow_hot, where the flat bleeder at 64 uA gave -1.07 dBm. An HV NMOS
   in the pair gave a ratio of 0.32, no better. Not kept, and not run on the full benches.
3. The pair less a flat copy of the reference, which turns the pair's ratio of 0.48 between
   slow_hot and tt into almost none. With an 18u bleeder tt kept its 141 uA and its power to
   0.01 dB. On the full benches (the commands of the table below, on that tree) it gave code 15
   at -0.54, 1.38, 2.34 and 1.04 dBm at slow_hot, slow, tt and fast, code_step 1.23, 1.06 and
   1.12 dB at tt, slow and fast, a detector trip of 217.8 mV at slow_hot and 215.2 mV at tt, and
   3.75 % of vcasc_recovery at fast. But the subtraction also steepens the bleeder above tt, to
   342 uA at fast, and the crossing fast_passives_wcs fell to -1.83 dBm and 18.3 % of drain
   efficiency (``signoff sim signoff/crossings/harko.toml carrier --corner fast_passives_wcs``),
   under both rows. Not kept.

The kept cell adds Xbs_lim, which holds the pair to twice the flat copy, and a 24u bleeder
(``casc_bias.rst``, Bleeder). The pair's knee near tt is soft, so the bleeder is still 1.8 times
larger at fast than at tt, and the choice of 112 uA at tt is a compromise between fast_passives_wcs,
which loses power as the bleeder at fast grows, and tt, whose power rises and whose recovery after
a pulse start worsens as the bleeder there falls.

The kept cell on the full benches (working tree of this change; the cell before was run on the
same tree from a scratch copy of each bench under another subcircuit name, except where noted):

.. list-table::
   :header-rows: 1

   * - Row (bench, command)
     - Before
     - After
   * - pout_code15 at slow_hot (carrier, ``signoff sim signoff/crossings/harko.toml carrier --corner slow_hot``), dBm
     - -1.67
     - -0.47
   * - drain_efficiency at slow_hot, %
     - 23.6
     - 27.4
   * - pout_code15 at slow, tt, fast (carrier, ``signoff sim signoff/harko.toml carrier --corner C``), dBm
     - -0.30, 2.34, 2.42
     - 1.38, 2.51, 1.84
   * - drain_efficiency at slow, tt, fast, %
     - 29.5, 35.1, 30.7
     - 36.1, 35.8, 28.6
   * - rating_lv and rating_hv_soa at fast, V
     - 1.43, 2.51
     - 1.43, 2.49
   * - power_span at tt, dB
     - 21.6
     - 21.5
   * - code_step at tt, slow, fast (``signoff sim signoff/harko.toml code_step --corner C``), dB
     - 1.23, 0.80, 1.25
     - 1.23, 1.06, 1.11
   * - detector_trip at slow_hot (``signoff sim signoff/crossings/harko.toml detector --corner slow_hot``), mV
     - no figure (d605542)
     - 217.5
   * - detector_trip at tt (``signoff sim signoff/harko.toml detector --corner tt``), mV
     - 214.8 (README, ``.ci/run`` of c29ec57)
     - 215.6
   * - vcasc_recovery and vcasc_ringing at fast (``signoff sim signoff/harko.toml vcasc --corner fast``)
     - 7.19 %, 0
     - 5.79 %, 0
   * - vcasc_recovery and vcasc_ringing at tt (``signoff sim signoff/harko.toml vcasc --corner tt``)
     - 3.16 %, 1
     - 5.17 %, 1
   * - vcasc_recovery and vcasc_ringing at slow (``signoff sim signoff/harko.toml vcasc --corner slow``)
     - 0.11 %, 1
     - 0.45 %, 0
   * - vcasc_startup at tt, slow, fast (``signoff sim signoff/harko.toml vcasc_start --corner C``), ns
     - 41.2, 16.3, 56.4 (``.ci/run`` of d605542)
     - 45.6, 26.0, 45.6
   * - driver_stability_cold (``signoff sim signoff/harko.toml quiet --corner fast --at temp=-40``), dBm
     - -169.2 (README)
     - -167.8
   * - pout_code15 at fast_passives_wcs, fast_hot_low, fast_cold_high, slow_passives_bcs, dBm
     - 0.14, 1.45, 2.69, -0.17 (d605542)
     - -0.70, 1.60, 2.44, 1.43
   * - drain_efficiency at the same crossings, %
     - 23.5, 33.2, 32.7, 29.0 (d605542)
     - 21.1, 34.3, 32.2, 35.8
   * - rating_hv_soa at fast_cold_high, V
     - 2.70 (d605542)
     - 2.68

At slow_hot the detector bench also gives 1.76 mV of ripple, 66.2 ns of upward and 207.2 ns of
downward settling, all within their rows, and at tt 1.21 mV, 58.5 ns and 208.2 ns. On commit 33d5137, with
Xpref_cancel in casc_bias, the detector bench at slow_hot gives a trip of 217.6 mV, 72.7 ns of
upward and 219.2 ns of downward settling, and 2.12 mV of ripple, over its 2 mV row (pending
``crossing_slow_hot_ripple``, ``failures.rst``); the carrier bench there gives -0.47 dBm at code 15. The margins
that this change narrows are named here. At tt, code 6 now gives -4.17 dBm (-4.41 dBm before), so
0.17 dB more at tt would move the code step to codes 5 and 6, which gave 1.47 dB in the sign-off
of commit 96d2380. At fast_passives_wcs
code 15 has 0.30 dB and the drain efficiency 1.1 points over their rows, where the cell before
gave 0.05 dBm and 23.1 % on the same tree (code-15 chain). vcasc_recovery at tt
worsens while it improves at fast, and the row stays pending at both. At slow it comes to 0.45 %,
within its 0.5 % but closer to it than before. Why it rose there was not traced.

After the ground split
----------------------

With vss_pa on a pad and bond of its own, the quiet bench gave the following (``signoff sim
signoff/harko.toml quiet --corner tt,slow,fast`` and the same with ``--at temp=-40``, working tree of
this change; scratch copies of the bench for the last three lines):

.. list-table::
   :header-rows: 1

   * - Case
     - Output, kicked, no carrier (dBm)
   * - tt, slow, fast
     - -141.4, -140.9, -148.0
   * - tt, slow, fast at -40 C
     - -150.3, -140.9, -168.9
   * - fast at -40 C, the two ground bonds coupled with k = 0.5
     - -149.2
   * - fast at -40 C, 10 ohm of substrate between vss and vss_pa
     - -167.9
   * - fast at -40 C, 100 ohm of substrate between vss and vss_pa
     - -168.7

The figures above are from the cell with 16 times; the quiet bench of the sign-off and of the
crossings gives them again for the cell in the repository.

The split costs output power where the bonds are modelled. The same bench with the 0.4 V carrier
on in place of the kick (scratch copies, power over whole carrier periods from 60 to 200 ns) gave
code-15 power of -1.89 dBm at slow and 2.70 dBm at fast with two ground pads, against -1.32 and
3.31 dBm with one, with the replica at 16 times. With 14 times (scratch copies of commit d605542's
bench, ``signoff sim signoff/harko.toml quiet --corner slow,fast``) it gave -1.69 and 1.76 dBm with
two ground pads, against -1.20 and 2.58 dBm with one. The stage's current lifts vss_pa against the
driver's ground, which takes the bounce off the switches' gate drive. The carrier bench, whose
supplies are ideal at the macro's pins, holds the pout_code15 row; with 1 nH on every pad neither
ground arrangement reached -1 dBm at slow.

With the bleeder of casc_bias that follows the corner (Code-15 power at slow_hot, above) the same
scratch copies give -0.34 dBm with two ground pads and -0.12 dBm with one, against -1.92 and
-1.61 dBm for the cell before it on the same tree (``signoff sim`` of the copies at slow under a
scratch configuration, the cell before under another name; mean power into the antenna over 129
carrier periods from 60 ns, fundamental within 0.04 dB of it). The drain straps account for the
difference from the -1.69 and -1.20 dBm above.

The quiet bench at the five crossings, rerun on d605542 (table above), has the stage's own ground
pad. The split changes no node in the other crossing benches, whose grounds are both the bench's
ground.
