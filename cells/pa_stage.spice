.subckt pa_stage drain drv on code3 code2 code1 code0 vcasc vdd vss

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
* The free slot of the 4 x 4 array and both ends of every row hold a unit with every terminal
* on vss, so that they load neither drain nor drv.
Xdummy1 vss vss vss vss pa_unit
Xdummy2 vss vss vss vss pa_unit
Xdummy3 vss vss vss vss pa_unit
Xdummy4 vss vss vss vss pa_unit
Xdummy5 vss vss vss vss pa_unit
Xdummy6 vss vss vss vss pa_unit
Xdummy7 vss vss vss vss pa_unit
Xdummy8 vss vss vss vss pa_unit
Xdummy9 vss vss vss vss pa_unit

* CASCODE GATE DRIVERS
* casc[k] = on AND code[k], driven between vss and vcasc. The inverter PMOS holds casc[k] to the
* reservoir at 922 MHz, so the hold capacitors only trim the last of the coupled drain ripple.
Xnand3_p1 casc3_b on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xnand3_p2 casc3_b code3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xnand3_n1 casc3_b on nand3_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xnand3_n2 nand3_mid code3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xinv3_p casc3 casc3_b vcasc vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
Xinv3_n casc3 casc3_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xhold3 casc3 vss cap_cmim w=18u l=18u   $ 0.5 pF; every pF here is charge that the reservoir gives at each pulse start

Xnand2_p1 casc2_b on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xnand2_p2 casc2_b code2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xnand2_n1 casc2_b on nand2_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xnand2_n2 nand2_mid code2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xinv2_p casc2 casc2_b vcasc vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xinv2_n casc2 casc2_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xhold2 casc2 vss cap_cmim w=13u l=13u   $ 0.25 pF

Xnand1_p1 casc1_b on vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnand1_p2 casc1_b code1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnand1_n1 casc1_b on nand1_mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnand1_n2 nand1_mid code1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xinv1_p casc1 casc1_b vcasc vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xinv1_n casc1 casc1_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xhold1 casc1 vss cap_cmim w=9u l=9u   $ 0.12 pF

Xnand0_p1 casc0_b on vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnand0_p2 casc0_b code0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnand0_n1 casc0_b on nand0_mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnand0_n2 nand0_mid code0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xinv0_p casc0 casc0_b vcasc vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xinv0_n casc0 casc0_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xhold0 casc0 vss cap_cmim w=7u l=7u   $ 0.07 pF, the kit's smallest

.ends pa_stage
