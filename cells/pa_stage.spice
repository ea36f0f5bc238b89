.subckt pa_stage drain drv on code3 code2 code1 code0 vdd vss

* UNIT ARRAY
Xunit1 drain drv casc3 vss pa_unit
Xunit2 drain drv casc3 vss pa_unit
Xunit3 drain drv casc3 vss pa_unit
Xunit4 drain drv casc3 vss pa_unit
Xunit5 drain drv casc3 vss pa_unit
Xunit6 drain drv casc3 vss pa_unit
Xunit7 drain drv casc3 vss pa_unit
Xunit8 drain drv casc3 vss pa_unit
Xunit9 drain drv casc2 vss pa_unit
Xunit10 drain drv casc2 vss pa_unit
Xunit11 drain drv casc2 vss pa_unit
Xunit12 drain drv casc2 vss pa_unit
Xunit13 drain drv casc1 vss pa_unit
Xunit14 drain drv casc1 vss pa_unit
Xunit15 drain drv casc0 vss pa_unit

* DUMMIES
* Switch gates stay on drv so that its load does not depend on the code.
Xdummy1 drain drv vss vss pa_unit
Xdummy2 drain drv vss vss pa_unit

* CASCODE GATE DRIVERS
Xnand3_p1 casc3_b on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xnand3_p2 casc3_b code3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xnand3_n1 casc3_b on nand3_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xnand3_n2 nand3_mid code3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xinv3_p casc3 casc3_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xinv3_n casc3 casc3_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xhold3 casc3 vss cap_cmim w=36.5u l=36.5u   $ 2.0 pF, 70 mV of coupled drain ripple at the fast corner

Xnand2_p1 casc2_b on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xnand2_p2 casc2_b code2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xnand2_n1 casc2_b on nand2_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xnand2_n2 nand2_mid code2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xinv2_p casc2 casc2_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xinv2_n casc2 casc2_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xhold2 casc2 vss cap_cmim w=26u l=26u   $ 1.0 pF, 70 mV of coupled drain ripple at the fast corner

Xnand1_p1 casc1_b on vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnand1_p2 casc1_b code1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnand1_n1 casc1_b on nand1_mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnand1_n2 nand1_mid code1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xinv1_p casc1 casc1_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xinv1_n casc1 casc1_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xhold1 casc1 vss cap_cmim w=18u l=18u   $ 0.5 pF, 70 mV of coupled drain ripple at the fast corner

Xnand0_p1 casc0_b on vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnand0_p2 casc0_b code0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnand0_n1 casc0_b on nand0_mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnand0_n2 nand0_mid code0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xinv0_p casc0 casc0_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xinv0_n casc0 casc0_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xhold0 casc0 vss cap_cmim w=13u l=13u   $ 0.25 pF, 70 mV of coupled drain ripple at the fast corner

* WIRE LOADS
Cwire_drain drain vss 40f   $ estimated, drain bus across the array
Cwire_drv drv vss 40f   $ estimated
Cwire_casc3 casc3 vss 5f   $ estimated
Cwire_casc2 casc2 vss 5f   $ estimated
Cwire_casc1 casc1 vss 5f   $ estimated
Cwire_casc0 casc0 vss 5f   $ estimated

.ends pa_stage
