.subckt cal_bias cal_on ib_det ib_rep vdd vss

* ENABLE
Xinv_p on_b cal_on vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ static logic, leakage only
Xinv_n on_b cal_on vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ static logic, leakage only

* REFERENCE
* The diode runs at about 0.15 V of overdrive, above its zero-temperature-coefficient point,
* so its Vgs rises where vdd rises and the current spreads only 2:1 over the corners.
Xheader feed on_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ 10 mV drop at 4 uA
Xref feed gate vss rppd w=0.5u l=285u                                                            $ about 150 kohm, 4 uA at typical
Xdiode_1 gate gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u           $ four units, 1 uA each
Xdiode_2 gate gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xdiode_3 gate gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xdiode_4 gate gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xclamp gate on_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u      $ holds the mirror off

* FOLLOWER SINKS
* Detector and replica draw the same current, so both hold nodes recover alike from the
* comparator's kick. The replica's density ratio is set by its width instead.
Xsink_det_1 ib_det gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ two units, 2 uA
Xsink_det_2 ib_det gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xsink_rep_1 ib_rep gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ two units, 2 uA
Xsink_rep_2 ib_rep gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u

Cwire_gate gate vss 10f
Cwire_feed feed vss 5f
.ends cal_bias
