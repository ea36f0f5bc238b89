.subckt pa_unit drain gate casc vss

* SWITCH AND CASCODE
* No source resistor: at the slow corner the cascode has only 0.2 V of overdrive, so any
* degeneration costs more power there than it removes at the fast corner. casc_bias takes
* the spread out instead, so the unit is sized for the slow corner alone.
Xswitch mid gate vss vss sg13_lv_nmos w=9u l=0.13u ng=3 as=2.16p ad=2.16p ps=13.44u pd=13.44u   $ 3 um fingers, a third of the cascode's width keeps mid low at the slow corner
Xcascode drain casc mid vss sg13_hv_nmos w=27u l=0.45u ng=9 as=5.55p ad=5.55p ps=33.7u pd=33.7u   $ 3 um fingers, code 15 at +1.7 dBm at ss, 1.08 V, -40 C with the drain's layout loads

.ends pa_unit
