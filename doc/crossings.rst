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
  cannot make up. Listed in ``signoff/pending`` (crossing_slow_hot_power) with the cause in
  ``failures.rst``.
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
  is what the staircase does not reach.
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
ground arrangement reaches -1 dBm at slow. Listed in ``signoff/pending`` (package_power).

The quiet bench at the five crossings, rerun on d605542 (table above), has the stage's own ground
pad. The split changes no node in the other crossing benches, whose grounds are both the bench's
ground.
