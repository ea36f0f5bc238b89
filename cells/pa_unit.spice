.subckt pa_unit drain gate casc vss

* SWITCH AND CASCODE
* No source resistor: at the slow corner the cascode has only 0.2 V of overdrive, so any
* degeneration costs more power there than it removes at the fast corner.
Xswitch mid gate vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u   $ 3 um fingers, mid node under 0.15 V at the slow corner
Xcascode drain casc mid vss sg13_hv_nmos w=21u l=0.45u ng=7 as=4.44p ad=4.44p ps=27u pd=27u   $ 3 um fingers, -0.3 dBm at ss, 1.08 V, -40 C

.ends pa_unit
