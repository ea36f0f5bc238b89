.subckt cal_bias cal_on ib_det ib_rep drain_det drain_rep vdd vss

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

* FOLLOWER DRAINS AND HOLD CLAMPS
* While cal_on is low the followers' gates still sit at vcal_cm and vcal_ref, so a clamp on their
* sources alone would turn both fully on. Both drains open instead, and only then do the clamps
* hold ib_det and ib_rep (and through the ripple filters sdet and srep) at vss. The data pulses can
* then no longer pump the detector between wake-ups, and every search starts with both followers
* settling upward from the same state. Both drain switches carry the same 2 uA on average, so
* they drop alike and the replica's density ratio holds. The open drains are tied to vss, because
* a follower whose source stands above its gate would otherwise leave its drain floating.
Xdrain_det drain_det on_b vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ 7 kohm at slow, 14 mV at 2 uA; L for 0.3 nA off at fast, 85 C
Xdrain_rep drain_rep on_b vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ same as the detector's
Xtie_det drain_det on_b vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ as the clamps; off, its leakage comes from the switch, not the follower
Xtie_rep drain_rep on_b vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ same as the detector's
Xclamp_det ib_det on_b vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ 5 kohm at slow; off, 5 nA at fast, 85 C, 0.25 % of the sink
Xclamp_rep ib_rep on_b vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ same as the detector's

Cwire_gate gate vss 10f
Cwire_feed feed vss 5f
.ends cal_bias
