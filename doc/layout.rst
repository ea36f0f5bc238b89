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
``in`` net is labelled in the top cell because the wakeup testbench sets its initial voltage.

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
Metal4     columns joining a net's tracks, vss strap over each switch row and the vss spine on the left, drain pads over each cascode
Metal5     drain strap over each cascode row (2.4 um wide, Via4 at every drain column) and the drain spine on the left (2 um), capacitor bottom plates and their vss spine
TopMetal1  capacitor top plates and their tabs to the cascode gate columns
=========  ===============================================================================

The drain carries about 2.6 mA at DC and swings to about 2.4 V, so it stays on Metal5 away from every
gate track. Each unit's drain pad meets the row's strap through five Via4 cuts.

Results
-------

Figures from ``signoff run -j 3 signoff/pa_driver.toml`` on the working tree with the resized driver
and its new track order, and for the stage from
``signoff run -j 2 signoff/pa_stage.toml --only lock,drc,lvs,pex,goals`` on the working tree with
the code tracks moved, with the unit of a 9 um switch (three fingers) under a 27 um cascode (nine
fingers).

==========  =====================  ========  ==============  ===================
Cell        DRC (KLayout deck)     LVS       Area (um2)      Extracted wiring
==========  =====================  ========  ==============  ===================
pa_driver   0 errors               match     2730            158 fF
pa_stage    0 errors               match     9849            686 fF
==========  =====================  ========  ==============  ===================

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

Estimated and open
------------------

- The code-15 power row (``pout_code15``) has not run on the extracted stage. The carrier testbench
  still instantiates ``pa_stage`` with its former nine ports and probes nodes inside ``pa_unit``,
  which the flat extracted netlist does not keep.
- The driver's testbench (``benches/wakeup_driver.sp``) runs the cascode gate drivers from vdd, the
  highest level that ``casc_bias`` gives, so its figure does not wait for the reservoir.
- Wire and pad capacitance outside the drawn cells (array drain to the pad, the pad itself) are
  still estimates in the testbenches.
- The unit has no layout of its own, so both configurations name ``cells/pa_unit.spice`` as a second
  schematic file of ``pa_stage`` for LVS.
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
