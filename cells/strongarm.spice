.subckt strongarm inp inn clk out vdd vss

* CLOCK
Xclk_p clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ drives tail and four resets
Xclk_n clkb clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* INPUT PAIR AND TAIL
* The tail is a weak switch on purpose. It starves the input pair into moderate inversion,
* where its gain during integration is high enough to push the latch offset below the pair's own.
Xtail tail clkb vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u    $ about 40 uA at typical
Xin_p xa inp tail vdd sg13_lv_pmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u  $ 16 um2, 0.8 mV pair sigma. At 8 um2 the offset sigma at fast and 0.38 V was 2.4 mV
Xin_n xb inn tail vdd sg13_lv_pmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u  $ 16 um2, 0.8 mV pair sigma. At 8 um2 the offset sigma at fast and 0.38 V was 2.4 mV

* REGENERATION
Xlatch_pa oa ob xa vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 1.2 um2, the largest share of the offset after the pair
Xlatch_pb ob oa xb vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 1.2 um2, the largest share of the offset after the pair
Xlatch_na oa ob vss vss sg13_lv_nmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ twice the first cut's width, so that the 16 um2 pair still regenerates near the trip at slow
Xlatch_nb ob oa vss vss sg13_lv_nmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ twice the first cut's width, so that the 16 um2 pair still regenerates near the trip at slow

* RESET TO VSS
Xreset_xa xa clkb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ clears in well under 1 ns
Xreset_xb xb clkb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ clears in well under 1 ns
Xreset_oa oa clkb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ clears in well under 1 ns
Xreset_ob ob clkb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ clears in well under 1 ns

* OUTPUT BUFFERS
* Two inverters on each side keep the latch off the regenerating nodes. Driven straight
* from oa and ob, the NOR gates loaded them according to the last decision, which at the
* slow corner turned 0.5 mV decisions towards the opposite of the previous one.
Xbuf_a1_p oa_n oa vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ light, equal load on oa and ob
Xbuf_a1_n oa_n oa vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xbuf_a2_p oa_buf oa_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum, drives one NOR input
Xbuf_a2_n oa_buf oa_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xbuf_b1_p ob_n ob vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ light, equal load on oa and ob
Xbuf_b1_n ob_n ob vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xbuf_b2_p ob_buf ob_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum, drives one NOR input
Xbuf_b2_n ob_buf ob_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* NOR LATCH
* Both buffered outputs sit at vss through reset, which is the latch's hold state.
Xnor_q_pa q_mid oa_buf vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ two in series, twice the NMOS
Xnor_q_pb q qb q_mid vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xnor_q_na q oa_buf vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ logic only
Xnor_q_nb q qb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnor_qb_pa qb_mid ob_buf vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ two in series, twice the NMOS
Xnor_qb_pb qb q qb_mid vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xnor_qb_na qb ob_buf vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ logic only
Xnor_qb_nb qb q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OUTPUT
Xout_p out qb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ drives a gate input and its route
Xout_n out qb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

Cwire_tail tail vss 5f
Cwire_xa xa vss 2f
Cwire_xb xb vss 2f
Cwire_oa oa vss 2f
Cwire_ob ob vss 2f
Cwire_out out vss 5f
.ends strongarm
