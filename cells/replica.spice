.subckt replica vcal_ref ib srep vdd vss

* FOLLOWER AND HOLD
Xfollow vdd vcal_ref ib vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  $ same as the detector
Xhold ib vss cap_cmim w=23u l=23u                      $ same as the detector

* FILTER
* The replica has no ripple to remove, but the same RC lets both comparator inputs
* take and lose its kick alike.
Xfilter ib srep vss rppd w=0.5u l=11.5u                $ same as the detector
Xsmooth srep vss cap_cmim w=18u l=18u                  $ same as the detector

Cwire_hold ib vss 10f
Cwire_srep srep vss 10f
.ends replica
