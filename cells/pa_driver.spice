.subckt pa_driver rf_in on bias_on drv vdd vss

* INPUT COUPLING
Xcouple rf_in in cap_cmim w=18u l=18u   $ 0.49 pF, 350 ohm at 922 MHz against a few fF of gate

* ENABLE INVERTERS
Xon_inv_p on_b on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xon_inv_n on_b on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xbias_inv_p bias_b bias_on vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xbias_inv_n bias_b bias_on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SELF-BIASED INPUT INVERTER
Xheader head on_b vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u   $ twice the inverter so the trip point barely moves
Xamp_p x1 in head vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u   $ drives about 20 fF of drawn wiring, rail to rail at the slow corner
Xamp_n x1 in foot vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u   $ half the PMOS, trip near mid-supply as in the replica
Xfooter foot on vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u   $ twice the inverter, like the header
Xfeedback x1 in vss rhigh w=0.5u l=6.6u   $ 20 kohm, 10 ns recovery from a rail

* BIAS HOLD
* The replica sits at its own trip point and holds the input there while the inverter is off.
* Long channels keep its current under 1.5 uA at the fast corner.
Xrep_header rep_head bias_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xrep_p rep rep rep_head vdd sg13_lv_pmos w=1.5u l=6u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ ratio sets the trip point within 55 mV of the inverter's
Xrep_n rep rep rep_foot vss sg13_lv_nmos w=0.4u l=12u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
Xrep_footer rep_foot bias_on vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xhold rep in vss rhigh w=0.5u l=8u   $ 24 kohm, 50 to 85 ns from a rail with the replica's own resistance

* GATE AND TAPER
* on low forces x2 low, so drv falls and every switch opens.
Xnor_p1 nor_mid on_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
Xnor_p2 x2 x1 nor_mid vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u   $ series pair, sized with nor_p1 for the rise of x2 into buf1
Xnor_n1 x2 x1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ with buf1_n, keeps drv near 50 % duty at every corner
Xnor_n2 x2 on_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xbuf1_p x3 x2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
Xbuf1_n x3 x2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ raised from 3u to pull drv duty back to 50 %
Xbuf2_p drv x3 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u   $ 17 switch gates, about 0.3 pF
Xbuf2_n drv x3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u

.ends pa_driver
