Cascode bias
============

``casc_bias`` sets vcasc, the high level of the cascode gates casc[3:0], so that each unit carries
the current of a replica unit fed from a reference current. The unit current then no longer follows
the HV cascode's threshold, which moved it 2.6 times from slow to fast when the gates swung to vdd.
At the slow corner the replica cannot reach its current even with its gate at vdd, and vcasc goes
to vdd, which is where the units are sized.

Design
------

The cell has five parts:

- A Vgs/R reference: the gate-source voltage of a 2u/2u LV NMOS across an rppd resistor, about
  4.5 uA at tt. It runs while bias_on is high.
- Gated mirrors that feed the replica (14 times the reference) and the sense_ref diode. They are
  switched at their drains while the rest of the cell sleeps.
- The replica: one finger of the unit (3 um HV cascode over a 1 um LV switch that is on), with
  its gate at vcasc. Its drain (sense) rises when it draws less than the reference.
- A common-source stage (Xcs) that drives a PMOS mirror into vcasc (the pass), against a fixed
  bleeder. Xcs is matched to the sense_ref diode, and a 40 kohm resistor ties sense to sense_ref,
  so the only high-impedance node of the loop is vcasc itself.
- A reservoir of 16 thick-oxide MOS gates on vcasc, about 16 pF.

The cell runs while ``run = on OR start`` is high, where start is a window of 180 to 400 ns after
bias_on rises (rhigh and 2 pF). The window charges the reservoir before the first pulse of a bypass
wake-up. In calibration cal_on raises on together with bias_on, so the cell runs from the start.

The stage's enable port takes bias_on in ``harko_analog``, so casc[k] is ``bias_on AND code[k]``.
The cascode gates therefore sit at vcasc for the whole wake-up, and a pulse is made by the driver
alone. This differs from the plan, where casc[k] is ``on AND code[k]``. The reason is the charge:
switching the gates at every pulse takes about 1.3 pC from vcasc (15 HV gates at about 1 V, the
hold capacitors removed), which is 8 % of a 16 pF reservoir. Restoring that to 0.5 % in 20 ns
needs an output conductance of about 5 mS, or a reservoir of several hundred pF.

The per-group hold capacitors shrink from 3.75 pF to 0.94 pF, because the inverter PMOS of each
gate driver (16, 8, 4 and 2 um) ties casc[k] to the reservoir at 922 MHz.

Reference current
-----------------

A reference that is flat over the corners is what makes the unit current flat. Three were
compared from device simulations at the three corners (operating points of the diode and of
rppd alone, combined by hand):

.. list-table:: Reference current against tt
   :header-rows: 1

   * - Reference
     - slow
     - fast
   * - rppd from vdd into an LV diode (20 uA at tt)
     - -24 %
     - +29 %
   * - Vgs/R, LV NMOS at 4.5 uA in 2u/2u (chosen)
     - -1 %
     - -6 %
   * - Vgs/R near the diode's zero-temperature point (40 uA in 2u/2u)
     - -8 %
     - +10 %

At this density the threshold's fall with temperature and with the ff corner tracks the rppd
corners, which move the resistor by +9 % at slow and -9 % at fast. The loop has a dead state, so a
weak start-up (about 1 uA, off once x rises) and a 0.15 pF kick from bias_on start it within 30 ns
at every corner.

Results
-------

Carrier bench (``signoff sim signoff/harko.toml carrier --corner tt,slow,fast``, schematic with
the pad and plate estimates, 40 kohm sense resistor for slow and fast, 20 kohm for tt):

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - tt
     - fast
   * - Output power, code 15 (dBm)
     - -0.61
     - 2.87
     - 3.22
   * - Output power, code 1 (dBm)
     - -22.49
     - -18.70
     - -18.80
   * - Drain efficiency, code 15 (%)
     - 29.0
     - 37.8
     - 33.6
   * - Largest LV pair voltage (V)
     - 1.27
     - 1.37
     - 1.44
   * - Largest HV pair voltage (V)
     - 1.73
     - 2.29
     - 2.63

The tt column was run with the 20 kohm resistor and has not been rerun with 40 kohm.

Open items
----------

- Code-15 power at slow is -0.61 dBm, short of the 0 dBm schematic target. At slow the loop is not
  saturated: vcasc sits near 1.02 V instead of vdd, because the bleeder and the current that the
  stage couples into the cascode gates need more pull-up than the pass gives.
- Code-15 power moves 3.8 dB from slow to fast, against 3 dB.
- At tt and fast the bleeder (about 120 uA) is only just larger than the coupled current. With
  60 uA the loop lost hold of vcasc and it overshot by 3 to 7.5 % after a pulse start (scratch
  runs); with 240 uA vcasc fell to 0.77 V at slow. The vcasc, code_step, wakeup and code_sweep
  benches have not been run with the final cell, so the vcasc rows, the code step row and the
  code sweep table are open.
