.subckt replica vcal_ref ib srep drain vss

* FOLLOWER AND HOLD
* Two devices in series act as one of twice the length, so the replica runs at 45 / 13.5 = 3.3
* times the detector's current density on the same 2 uA. That ratio cancels the temperature
* slope of the detector's conduction-angle offset and leaves the trip about 0.7 dB above
* vcal_ref - vcal_cm. Each device keeps the detector's length, so short-channel effects match.
* 22.5u (3.2 times) put the trip 0.2 mV under its 220 mV limit at slow and over it at ff, 1.08 V,
* 85 C; 21.5u (3.35 times) put it under 212.4 mV at ff with passives wcs. The drain is switched in
* cal_bias like the detector's.
Xfollow_top drain vcal_ref mid vss sg13_lv_nmos w=21.65u l=0.8u ng=2 as=7.361p ad=4.1135p ps=44.66u pd=22.41u  $ 35 um2 in all, about 0.66 mV sigma scaled by area from 0.65 mV at 36 um2 (not resampled)
Xfollow_bot mid vcal_ref ib vss sg13_lv_nmos w=21.65u l=0.8u ng=2 as=7.361p ad=4.1135p ps=44.66u pd=22.41u
Xdrain_cap drain vss cap_cmim w=18u l=18u              $ same as the detector, so both drains settle alike
Xhold ib vss cap_cmim w=23u l=23u                      $ same as the detector

* FILTER
* The replica has no ripple to remove, but the same RC lets both comparator inputs
* take and lose its kick alike.
Xfilter ib srep vss rppd w=0.5u l=11.5u                $ same as the detector
Xsmooth srep vss cap_cmim w=18u l=18u                  $ same as the detector

Cwire_mid mid vss 5f
Cwire_hold ib vss 10f
Cwire_srep srep vss 10f
.ends replica
