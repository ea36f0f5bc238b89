.subckt harko_analog vdd vdd_pa vss vss_pa rf_in rf_out pulse cal_on bias_on code3 code2 code1 code0
+ comp_clk vcal_cm vcal_ref comp_out en

* STAGE ENABLE
* on = pulse OR cal_on
xnor_pa on_b pulse nor_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ series pair, four times the NMOS
xnor_pb nor_mid cal_on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ same as its partner
xnor_na on_b pulse vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ parallel pull-downs, one alone pulls on_b low
xnor_nb on_b cal_on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ same as its partner
xon_p on on_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=1.36p ps=4.68u pd=9.36u   $ drives the driver's gating and four NAND gates
xon_n on on_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ half the PMOS, so both edges match
cwire_on on vss 15f   $ estimated wire, driver and stage enables

* RF PATH
* The stage, its gate drivers and the match return to vss_pa, a ground pad of their own. With one
* ground pad for all, the stage's current lifted the driver's ground through the bond, and at ff,
* 1.32 V, -40 C the driver's self-biased first inverter turned that into a 1.1 GHz oscillation with
* no carrier (quiet bench, doc/failures.rst).
xdriver rf_in on bias_on drv vdd vss pa_driver
* The stage's enable port takes on, so each pulse switches the cascode gates between 0 and vcasc.
* casc_bias restores vcasc from its hold node after the 1.3 pC that every pulse start takes.
xstage drain_array drv on code3 code2 code1 code0 vcasc vdd vss_array pa_stage
* The stage is extracted without resistance, so its drain and ground paths on the top metals are
* carried here, worked from the drawn straps in doc/layout.rst (all 15 units conducting).
rpath_drain drain_array drain 0.11   $ estimated, TopMetal2 spines 4.9 um on both sides, TopMetal1 straps 4 um over each row
rpath_vss vss_array vss_pa 0.1       $ estimated, TopMetal2 spines 4.9 um on both sides, TopMetal1 straps 4.27 um over each row
xcasc_bias vcasc on en vdd vss casc_bias
xinductor vdd_pa drain pa_inductor
xmatch drain rf_out vss_pa pa_match
cwire_drain drain vss_pa 20f   $ estimated wire, array drain to the pad
cwire_rf rf_out vss_pa 30f     $ estimated wire, antenna port

* PAD AND PLATE LOADS
* Estimates until the core is drawn: the drain leaves the core through a pad to the off-core
* inductor, and C1's bottom plate (Metal5) sits on rf_out.
cwire_drain_pad drain vss_pa 100f   $ estimated, bond pad and ESD stack
cwire_rf_pad rf_out vss_pa 100f     $ estimated, bond pad and ESD stack
cwire_rf_plate rf_out vss_pa 80f    $ estimated, C1 bottom plate to substrate

* CALIBRATION
xbias cal_on ib_det ib_rep drain_det drain_rep vdd vss cal_bias
xdetector rf_out vcal_cm ib_det sdet drain_det vss peak_detector
xreplica vcal_ref ib_rep srep drain_rep vss replica
xcomparator sdet srep comp_clk comp_out vdd vss strongarm
cwire_sdet sdet vss 2f   $ estimated wire, matched pair to the comparator
cwire_srep srep vss 2f
cwire_drain_det drain_det vss 5f   $ estimated wire, switched drains from cal_bias
cwire_drain_rep drain_rep vss 5f

.ends
