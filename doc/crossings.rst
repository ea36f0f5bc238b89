Crossings
=========

The sign-off holds every row at three corners: tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, passives
wcs) and fast (ff, 1.32 V, 85 C, passives bcs). The specification's ranges also allow the crossings
that those three leave out, so each block's shortest bench was run once at five more corners,
defined in ``signoff/crossings/harko.toml``:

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

The runs were made by ``make crossings`` on a clean clone of commit ead46eb, which runs
``signoff sim signoff/crossings/harko.toml BENCH --corner`` with the five corners for the carrier,
wakeup, quiet, vcasc, detector, comparator and divider benches. The driver and the stage are the
extracted cells. The results follow, with each row's limit. The cells of that commit have one
ground pad, so the quiet results below are from before the stage got its own (see the end).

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
     - **-2.24**
     - 1.72
     - 3.68
     - -0.70
     - 1.34
   * - drain_efficiency (carrier), %
     - at least 20
     - 22.1
     - 34.2
     - 36.7
     - 27.1
     - 27.2
   * - rating_lv (carrier), V
     - at most 1.5
     - 1.20
     - 1.20
     - 1.43
     - 1.22
     - 1.43
   * - rating_hv_soa (carrier), V
     - at most 3.0
     - 1.62
     - 2.01
     - 2.75
     - 1.78
     - 2.33
   * - power_span (carrier), dB
     - at least 18
     - 22.1
     - 21.6
     - 21.7
     - 22.1
     - 22.0
   * - driver_startup (wakeup), ns
     - at most 150
     - 33.9
     - 23.1
     - 18.8
     - 25.2
     - 39.5
   * - driver_stability (quiet), dBm
     - at most -40
     - -140.7
     - -137.7
     - **0.68**
     - -136.9
     - -126.1
   * - vcasc_startup (vcasc), ns
     - at most 150
     - 39.0
     - 53.1
     - 31.5
     - 24.9
     - 71.6
   * - vcasc_recovery (vcasc), %
     - at most 0.5
     - **1.07**
     - **0.70**
     - **1.75**
     - 0.29
     - **8.15**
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
     - **221.3**
     - 216.8
     - 216.3
     - 217.4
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

The detector's settling and ripple rows were met wherever the bench gave a figure (ripple 0.99 to
1.70 mV, settling down 204.8 to 212.6 ns, up 42.2 to 69.3 ns).

What missed
-----------

- **pout_code15 at slow_hot.** The units are sized at slow and cold, and at 85 C the switches and
  cascodes lose the mobility that vcasc can no longer make up. Listed in ``signoff/pending``
  (crossing_slow_hot_power) with the cause in ``failures.rst``.
- **driver_stability at fast_cold_high.** A 1.1 GHz loop through the shared ground bond
  (``failures.rst``). Mended: the stage, its gate drivers and the match now return to a ground pad
  of their own, vss_pa. The case is kept as the row driver_stability_cold (quiet bench at fast
  with -40 C).
- **vcasc_recovery** misses at four of the five crossings, as it does at tt and fast. It stays
  pending as before; 8.15 % at fast_passives_wcs is its worst figure.
- **detector_trip at slow_hot** has no figure. The bench's staircase stops at code 11, which gives
  only 189 mV at that corner, under the trip. The detector itself follows the carrier: the
  detector-to-replica difference fell from -38.1 to -26.9 mV between codes 10 and 11, and a line
  through those two points crosses zero near 226 mV. That is an extrapolation, not a figure, and
  the case goes with crossing_slow_hot_power, whose low power is what the staircase does not reach.
- **detector_trip at fast_hot_low** reads 221.3 mV against 220 mV, 0.11 dB high. Listed in
  ``signoff/pending`` (crossing_fast_hot_low_trip).
- **divider_ratios at fast_hot_low** had no figure: ngspice stopped at 603.6 ns with 'timestep too
  small' in the bench's reference buffer (a kit cell, ``xbuf_ref1``), the trap that the deck's
  reltol of 1e-4 worked round at the three sign-off corners. Mended: the deck now sets reltol
  1e-5, and a copy of it with that tolerance gave no ratio error at that corner. The case is kept
  as the row divider_ratios_fast_low (fast with 1.08 V).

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

The split costs output power where the bonds are modelled. The same bench with the 0.4 V carrier
on in place of the kick (scratch copies, 60 to 200 ns) gave code-15 power of -1.89 dBm at slow and
2.70 dBm at fast with two ground pads, against -1.32 and 3.31 dBm with one. The stage's current
lifts vss_pa against the driver's ground, which takes the bounce off the switches' gate drive. The
carrier bench, whose supplies are ideal at the macro's pins, holds the pout_code15 row; with 1 nH
on every pad neither ground arrangement reaches -1 dBm at slow. Listed in ``signoff/pending``
(package_power).

The crossings were not rerun on the cells with the split, apart from the quiet bench at
fast_cold_high above. The split changes no node in the other crossing benches, whose grounds are
both the bench's ground.
