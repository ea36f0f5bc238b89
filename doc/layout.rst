Layout of the driver and the stage
==================================

Both drawn cells are built by short Magic Tcl scripts in ``layout/`` from the PDK's own device
generators (``sg13_lv_nmos``, ``sg13_lv_pmos``, ``sg13_hv_nmos``, ``rhigh``, ``cap_cmim``). ``make layout``
writes ``build/layout/pa_driver.gds`` and ``build/layout/pa_stage.gds``, and ``make layout-plots``
draws the two pictures below. Nothing under ``build/`` is committed.

Floorplan
---------

We place every transistor in one of two rows, NMOS below and PMOS above, with a horizontal routing
channel on each side of a row. Each channel holds one Metal3 track per net. A terminal reaches its
track by a straight Metal2 stub, so no two stubs share a column. Supply columns go straight to their
rail on Metal1: a substrate tie under vss at the bottom and an n-well tie under vdd at the top.
A net found in more than one channel is joined by a Metal4 column right of the rows.

In the driver, every carrier net (``in``, ``x1``, ``x2``, ``x3``, ``drv``) has a quiet net on the
track and the Metal4 column beside it, and the high-impedance replica nets come last. With x1, x2 and
x3 side by side, 8 to 10 fF sat across each inverting stage and the extracted driver did not switch at
the slow corner (``failures.rst``). In the stage, the code tracks and columns lie together at
one end, screened from the NAND outputs, which kicked a code line 0.19 V over vdd at fast.

- NMOS gates face up and their sources and drains down, PMOS the other way round, so gate pads and
  source or drain stubs never meet.
- The generators draw no vias. Vias are placed by the scripts, which keeps vias off supply columns.
- Finger widths come from the schematic's total width divided by ``ng``.

.. image:: layout_pa_driver.png

The driver (``layout/pa_driver.tcl``) has its 24 transistors and both rhigh resistors in the two rows.
The coupling capacitor sits right of the Metal4 columns. Its bottom plate reaches the ``in`` column
through a Metal5 tab and Via4, and its top plate carries ``rf_in`` on a TopMetal1 tab. The
nets ``in``, ``rep``, ``x1`` and ``x3`` are labelled in the top cell, because the wakeup testbench
sets the initial voltage of ``in`` and the pulse and quiet testbenches probe all four.

.. image:: layout_pa_stage.png

The stage (``layout/pa_stage.tcl``) has the cascode gate drivers in the same two-row form at the
bottom, the unit array above them and the hold capacitors in a column on the right. The script reads
the unit's finger counts from ``cells/pa_unit.spice`` and the gate drivers and hold capacitors from
``cells/pa_stage.spice``, so a resized stage is redrawn without edits.

Unit array
----------

Each slot holds one unit: the LV switch below, its gates facing down to the ``drv`` track, and the
HV cascode above, its gates facing up to the four cascode gate tracks. A Metal2 strap between the
two devices joins the switch drains to the cascode sources (``mid``). Every row has a substrate tie
under its switches, so no NMOS is more than about 9 um from a tie.

The 15 units and one dummy fill a 4 x 4 common-centroid pattern, and every row has a dummy at each
end. Groups are named by their code bit.

==========  ======  ======  ======  ======  ======  ======
Row         Edge    1       2       3       4       Edge
==========  ======  ======  ======  ======  ======  ======
3 (top)     dummy   3       3       2       1       dummy
2           dummy   2       3       dummy   3       dummy
1           dummy   3       0       3       2       dummy
0           dummy   1       2       3       3       dummy
==========  ======  ======  ======  ======  ======  ======

The centroid of groups 3, 2 and 1 is the array's centre exactly. Group 0 (one unit) and the inner
dummy sit in the two central slots of one diagonal, the closest a single unit can come.

Dummies
-------

All nine dummies are whole units with every terminal on vss (``Xdummy1`` to ``Xdummy9`` in
``cells/pa_stage.spice``). Their gate and drain pads are tied down to the row's vss strap, so they
load neither ``drain`` nor ``drv``. The dummies at the row ends give every real unit the same
neighbours left and right. Rows are separated by their routing channels, so the array has no
dummy rows above and below.

Metal plan
----------

=========  ===============================================================================
Layer      Use
=========  ===============================================================================
Metal1     device columns, supply rails, substrate tie straps
Metal2     stubs from terminals to tracks, the ``mid`` strap of each unit
Metal3     horizontal tracks, one a net in each channel
Metal4     columns joining a net's tracks, vss strap over each switch row, drain pads over each cascode, a short vss spine from the gate drivers' rail to row 0
Metal5     vss strap on each row's Metal4 strap, drain strap over each cascode row (2.4 um wide, Via4 at every drain column), capacitor bottom plates and their vss spine
TopMetal1  vss and drain straps over each row (4.27 and 4 um wide), capacitor top plates and their tabs to the cascode gate columns
TopMetal2  vss and drain spines (4.9 um) on both sides of the array, the vss bar over row 0 and the drain bar over row 3 with the two ports
=========  ===============================================================================

The drain carries about 2.6 mA at DC and swings to about 2.4 V, so it stays on Metal5 and the top
metals, away from every gate track. Each unit's drain pad meets the row's strap through five Via4
cuts. The stacks on the switch sources and the cascode drains and the Via1 of the ``mid`` strap have
two cuts at every level.

Ground and drain paths
----------------------

The extraction holds no resistance, so the paths that carry the stage's current run on the top
metals, where little resistance is left, and the rest is carried in the netlists.

Each row's vss strap on Metal4 has a Metal5 strap of the same size on top, joined by a band of Via4
along the row (about 400 cuts), and a TopMetal1 strap above that, joined by 129 TopVia1 cuts. The
drain strap on Metal5 reaches a 4 um TopMetal1 strap through 86 TopVia1 cuts, placed above the drain
pads' Via4. Over the dummies at both ends of the rows, TopMetal2 spines 4.9 um wide take both straps
through four TopVia2 cuts per strap and side, the drain spine outside and the vss spine inside. A vss
bar over row 0 and a drain bar over row 3, both on TopMetal2, join the two sides, and the ports
``vss`` and ``drain`` are labelled on them on the array's centre line. The gate drivers' rail reaches
row 0's Metal4 strap through a short Metal4 spine on the left.

We worked out the resistance from each row to its port with a resistor network of the drawn straps,
spines, bars and via arrays, with the cut counts read from the GDS, every unit drawing the same
current and the port at its label. The lower metals in parallel with the TopMetal1 straps are left
out, which makes the figures slightly high. The sheet and via resistances are the PDK's typical
interconnect technology data, which its KLayout resistance extraction also uses:

==============  ==================
Layer or via    Resistance
==============  ==================
Metal4, Metal5  88 mohm a square
TopMetal1       18 mohm a square
TopMetal2       11 mohm a square
Via4            9 ohm a cut
TopVia1         2.2 ohm a cut
TopVia2         1.1 ohm a cut
==============  ==================

A row's figure is the voltage at its units with all 15 units conducting, divided by the total
current.

=============  =====  ==========  ============
Row            Units  vss (mohm)  drain (mohm)
=============  =====  ==========  ============
0              4      82          118
1              4      95          114
2              3      92          93
3              4      107         93
all 15 units   15     94          105
carried               100         110
limit                 300         500
=============  =====  ==========  ============

Of the two means, the TopMetal2 spines and bars make 41 and 54 mohm and TopVia2 makes 35 mohm each.
TopMetal1, TopVia1 and Via4 make the rest. A row that conducts alone sees 235 to 290 mohm.
``cells/harko_analog.spice`` and every testbench that places ``pa_stage`` carry the rounded figures
as ``rpath_vss`` (0.1 ohm) and ``rpath_drain`` (0.11 ohm) between the stage's ports and the pad
nodes.

The units' own stacks are not in these figures and are not carried. Each unit has two Via1 to Via3
stacks on its switch sources (6.75 ohm), five stacks and five single Via4 cuts on its cascode drains
(4.5 ohm) and the Via1 cuts of its ``mid`` strap (3.15 ohm), all worked from the cut counts and the
via resistances above. At code 15 the units in parallel make about 0.45, 0.3 and 0.2 ohm of these.
With one cut a level they were twice as large.

The top-metal straps load the drain. Summed over every capacitor on the net in the extraction that
``make layout`` writes, the drain has 151 fF, of which 87 fF is to vss, against 95 fF and 43 fF
with the Metal4 and Metal5 spines. Code-15 power and drain efficiency of the drawn stage with the
two resistors, from ``signoff sim signoff/pa_stage.toml carrier --corner tt`` and
``--corner slow`` on the working tree after 8f0c8e7 with this layout:

======  ==========  ================  ==========================
Corner  Pout (dBm)  Drain efficiency  Before (Metal4, Metal5)
======  ==========  ================  ==========================
tt      2.34        35.1 %            2.36 dBm, 35.0 %
slow    -0.30       29.5 %            -0.21 dBm, 29.9 %
======  ==========  ================  ==========================

The figures before are the README's, from ``signoff run signoff/harko.toml`` in ``.ci/run`` on
commit 224fd89. The same two runs with both resistors set to 1 uohm (a copy of each run folder,
rerun with ngspice) give 2.36 and -0.28 dBm, so the resistors cost 0.02 dB and the rest of the drop
at slow is the drain's added load. Code 15 at slow keeps 0.7 dB over its limit of -1 dBm.

The cell passes DRC (0 errors) and LVS (match) in
``signoff run signoff/pa_stage.toml --only lock,drc,lvs,pex,goals -j 2`` on the same tree, with an
area of 9688 um2.

Results
-------

Figures from ``signoff run signoff/pa_driver.toml --only lock,drc,lvs,pex,goals -j 2`` and the same
run of ``signoff/pa_stage.toml`` on the working tree after d74a71b, with the stage's ground and drain
on the top metals and the driver's probed nets labelled. The unit is a 9 um switch (three fingers)
under a 27 um cascode (nine fingers). The wiring is the sum of the project's extraction
(``layout/extract.tcl``), which signoff simulates.

==========  =====================  ========  ==============  ===================
Cell        DRC (KLayout deck)     LVS       Area (um2)      Extracted wiring
==========  =====================  ========  ==============  ===================
pa_driver   0 errors               match     2730            158 fF
pa_stage    0 errors               match     9688            775 fF
==========  =====================  ========  ==============  ===================

The start-up and net loads below were run before the ground and drain moved to the top metals,
on the tree with the code tracks moved.

Start-up of the drawn driver (row ``driver_startup``, at most 150 ns) from
``signoff sim signoff/pa_driver.toml wakeup --corner tt,slow,fast`` on the same tree, with both the
driver and its load, the stage, extracted. The settled power is the bench's own, with the cascode
gates at vdd:

======  ===========  ==============
Corner  t_wake_ns    Settled power
======  ===========  ==============
tt      7.9          4.49 dBm
slow    15.4         1.49 dBm
fast    4.8          5.92 dBm
======  ===========  ==============

The three runs took 392 s side by side, one thread each. The extracted netlist
(``signoff extract signoff/pa_stage.toml pa_stage``, with the code tracks moved) gives these loads on the stage's main nets,
summed over every capacitor that touches the net. The schematic's former estimates are beside them.

========  =========  ==========
Net       Extracted  Estimate
========  =========  ==========
drain     95 fF      40 fF
drv       41 fF      40 fF
casc3     126 fF     5 fF
casc2     111 fF     5 fF
casc1     74 fF      5 fF
casc0     39 fF      5 fF
========  =========  ==========

The drain's largest part is 43 fF to vss. The cascode gate nets carry their connector columns and
capacitor tabs, and up to 27 fF of their load (casc2 to casc3) is coupling between neighbouring gate
nets, which matters only while the gates switch. Each array track runs only from the leftmost unit of its group in that row,
and casc3, which has the largest hold capacitor, is the track next to the following row's ``drv``.
That keeps ``drv`` to casc3 at 7 fF and ``drv`` to the other gate nets under 1 fF. Every figure in this
section is capacitance only, with no wire resistance.

Extraction for simulation
-------------------------

The benches simulate both drawn cells from a capacitance extraction of our own,
``layout/extract.tcl``, which ``make layout`` runs after each GDS is written
(``CELL=pa_stage`` writes ``build/layout/pa_stage.spice``). Every configuration that lists the
drawn cells names these netlists with ``extracted``, and signoff checks that each one matches its
schematic and holds at least half of Magic's capacitance.

Magic reads the GDS, flattens it and extracts capacitance only, with no wire resistance and no
threshold on small capacitors, as the sign-off's own extraction does. The script then merges MOS
fingers with the same model, finger size, gate, bulk and drain-source pair into one instance with
``m`` and ``pre_layout=0`` (junction areas and perimeters summed on each net and shared out), keeps
every non-zero capacitor and gives a net that only capacitors touch 1e15 ohm to ground. Nets keep
Magic's names, so the ports and the driver's probed nets (``in``, ``rep``, ``x1`` and ``x3``) are
labelled in the top cell, and the ports follow the schematic's ``.subckt`` line because the GDS
does not keep Magic's port order.

The stage goes from 320 instances (316 fingers and 4 MIM capacitors) to 76, with 72 MOS, and the
driver from 34 to 23, with 20 MOS.

We compared the two netlists on the code-15 bench with
``signoff sim signoff/pa_stage.toml carrier --corner tt`` (and ``slow``, ``fast``) on the working
tree after 8f0c8e7, with the layout of 8f0c8e7 and the carrier testbench that carries the
estimated drain and ground resistors of the array. Each corner ran once with the ``extracted``
keys and once in a copy of the configuration without them, which simulates the sign-off's own
extraction. The two runs of a corner ran side by side, one thread each, and the wall times are
from ``python3 -m harko.bench_times``.

=============  ======  ==========  ================  ====================  =============
Netlist        Corner  Pout (dBm)  Drain efficiency  Instances, stage      Wall time (s)
                                                     and driver
=============  ======  ==========  ================  ====================  =============
merged         tt      2.3381      34.94 %           76 and 23             10
merged         slow    -0.2309     29.81 %           76 and 23             10
merged         fast    2.3464      29.95 %           76 and 23             10
sign-off's     tt      2.3367      34.94 %           320 and 34            24
sign-off's     slow    -0.2311     29.80 %           320 and 34            28
sign-off's     fast    2.3435      29.98 %           320 and 34            27
=============  ======  ==========  ================  ====================  =============

The netlists agree within 0.003 dB and 0.03 points at every corner, against a bar of 0.05 dB and
0.5 points, and the merged one runs 2.4 to 2.8 times faster. The stage's redrawn ground and drain
were not part of this comparison. On the working tree after d74a71b with them and with the driver's
probed nets labelled, ``signoff run signoff/pa_stage.toml --only lock,drc,lvs,pex,goals -j 2`` and
the same run of ``signoff/pa_driver.toml`` accept both netlists, and the tt run of the carrier
testbench gives 2.3359 dBm and 35.12 % from them against 2.3346 dBm and 35.13 % from the sign-off's
own extraction (a copy of the configuration without ``extracted``).

A merged instance keeps the kit's mismatch, scaled by its ``m``, so its spread is that of its
fingers together. It takes one draw where each finger took its own, however, so the stage's and
driver's draws in the calibration's mismatch samples change, and the spreads of the mismatch rows
are a new draw. In ``.ci/run`` of commit 08a3acd the 20 samples gave -4.66 to -3.32 dBm at tt,
-4.07 to -3.20 dBm at slow and -4.77 to -3.37 dBm at fast, against -4.58 to -3.27, -4.05 to -3.40
and -4.66 to -3.39 dBm with one draw a finger in ``.ci/run`` of 224fd89. Every sample is inside
-5.5 to -2.5 dBm.

Estimated and open
------------------

- The driver's testbench (``benches/wakeup_driver.sp``) runs the cascode gate drivers from vdd, the
  highest level that ``casc_bias`` gives, so its figure does not wait for the reservoir.
- Wire and pad capacitance outside the drawn cells (array drain to the pad, the pad itself) are
  still estimates in the testbenches.
- The unit has no layout of its own, so both configurations name ``cells/pa_unit.spice`` as a second
  schematic file of ``pa_stage`` for LVS.
- Each unit's via stacks (Via1 to Via3 on the switch sources, the cascode drains and the ``mid``
  strap) have two cuts a level. Their resistance is in no netlist: worked from the cut counts it is
  about 0.95 ohm for all 15 units in parallel, and a hand-edited copy of the slow code-15 run with a
  lumped 1.8 ohm (one cut a level) lost 0.27 dB, so about 0.13 dB is expected at slow. This is an
  estimate, not a simulated figure.
- The four 0.5 pF drain capacitors that the detector and the replica gained (``cal_bias`` switches
  their drains) are schematic only, as are the followers.
- Magic's own check reports MIM.e beside every capacitor tab on TopMetal1. The KLayout deck, which
  signs off, finds nothing there.

Problems met while drawing
--------------------------

- The generators take ``w`` per finger. The first driver had its multi-finger buffers four and two
  times too wide, and the KLayout deck failed LU.a (PMOS over 20 um from an n-well tie). The scripts
  now divide the schematic's total width by ``ng``.
- Magic writes an rhigh without EXTBlock, nSD and pSD, so LVS found no resistor.
  ``layout/resistor_layers.py`` adds them to the GDS with the margins of the PDK's rhigh PCell, in the
  resistor's own cell, because Magic reads each cell's layers apart.
- The generator's guard ring around an rhigh put its pSD 0.23 um from EXTBlock (EXTB.c, 0.31 um).
  The resistors are drawn without a ring and kept two gaps from other devices. Their bulk is the
  substrate, tied to vss by the rails.
- On the 0.4 um wide replica NMOS a via on the column centre lacked Metal1 enclosure (V1.c1) and area
  (M1.d). Each column via now has its own Metal1 pad, moved toward the channel and away from the gate.
- In the switch row, via pads on neighbouring columns 0.51 um apart were 0.15 um from each other
  (M2.b), and Via2 cuts of the ``mid`` strap came 0.15 um apart (V2.b). The vias alternate between
  the two ends of the columns, and the strap moved to Metal2 without Via2.
- Pads of the via stacks failed the minimum area of Metal2, Metal3 and Metal4 (0.144 um2). Stack pads
  are 0.4 um square, and a connector is at least 0.6 um long.
- With the match, the inductor and the unit listed as cells without layout, signoff held
  ``driver_startup`` on the schematic only. The match and the inductor now load the testbench through
  ``[spice] include``, and the stage is listed with its layout.

Planted layout fault
--------------------

``tests/faults/unit_drain_open.patch`` leaves out the Via4 cuts of the group-0 unit, so its
cascode drain is left off the drain bus. ``signoff run signoff/pa_stage.toml --only faults`` catches
it in LVS: the layout has 47 nets against 46 in the schematic, and port ``drain`` lacks one HV
source or drain.
