.subckt casc_bias vcasc on en vdd vss

* ENABLE
* run = on OR start, where start is a window of about 280 ns after en rises that charges
* the reservoir before the first pulse of a bypass wake-up.
Xon_inv_p on_b on vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xon_inv_n on_b on vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xen_inv_p en_b en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xen_inv_n en_b en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xdelay en late vss rhigh w=0.5u l=66u   $ about 200 kohm at tt, 130 to 290 kohm over the corners
Xdelay_cap late vss cap_cmim w=36u l=36u   $ 2.0 pF, window of 180 to 400 ns
Xlate_inv_p late_b late vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xlate_inv_n late_b late vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xstart_p1 start_b en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xstart_p2 start_b late_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xstart_n1 start_b en start_mid vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xstart_n2 start_mid late_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xrun_p1 run start_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xrun_p2 run on_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xrun_n1 run start_b run_mid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xrun_n2 run_mid on_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xrun_inv_p run_b run vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xrun_inv_n run_b run vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* REFERENCE CURRENT
* I = Vgs(M1)/R. At about 4.5 uA in 2u/2u the threshold's fall with temperature and process
* tracks the rppd corners, so the current moves by +1 % at slow and -7 % at fast against tt. It
* runs whenever en is high, because a Vgs/R loop restarted at each pulse takes 30 to 40 ns.
Xref_p1 pref pref vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xref_p2 y pref vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xref_m2 pref y x vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ wide, so y stays 0.13 V under vdd at the slow corner
Xref_m1 y x vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xref_r x vss vss rppd w=0.5u l=150u   $ about 85 kohm
Xref_off_p pref en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xref_off_n y en_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* START-UP
* The loop also rests with no current. Then x is low, su rises and pref is pulled down slowly.
Xsu_load su en_b vdd vdd sg13_lv_pmos w=0.15u l=16u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ tens of nA
Xsu_sense su x vss vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u   $ wide, so it wins against the load even at the slow corner
Xsu_off su en_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xsu_pull pref su vss vss sg13_lv_nmos w=0.15u l=6u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ about 1 uA: much less than Xref_p1 gives, or pref and x latch together
Xkick en_b pref cap_cmim w=10u l=10u   $ 0.15 pF, pulls pref down as en rises, for a start within 30 ns

* GATED MIRRORS
* Switched at their drains, because source switching moved the reference by 15 % for 40 ns at each
* pulse. The drains still leave vdd at each run edge and couple into pref through the mirrors' own
* gate capacitance. Xpref_cancel, a PMOS of about a third of the mirrors' width with its channel on
* run, puts the opposite charge on pref. Without it pref fell 48 mV at a pulse start at fast and the
* loop followed it, so vcasc stood 11 % over its continuous-wave level 8 ns into the pulse.
Xrep_src rep_out pref vdd vdd sg13_lv_pmos w=14u l=0.5u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u   $ 14 times the reference: code 15 near 2.4 dBm at tt and fast, so -4 dBm falls at codes 6 and 7 or higher
Xrep_gate sense run rep_out vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xrep_gate_p sense run_b rep_out vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ lets sense reach vdd at the slow corner
Xmid_src mid_out pref vdd vdd sg13_lv_pmos w=8.5u l=0.5u as=2.89p ad=2.89p ps=17.68u pd=17.68u
Xmid_gate sense_ref run mid_out vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmid_diode sense_ref sense_ref vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ matched to Xcs
Xnb_src nb_out pref vdd vdd sg13_lv_pmos w=2.5u l=0.5u as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xnb_gate nb run_b nb_out vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xnb_hold nb run nb_drain vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xnb_diode nb_drain nb vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xpref_cancel run pref run vdd sg13_lv_pmos w=9u l=0.5u as=3.06p ad=3.06p ps=18.68u pd=18.68u   $ 9u against 25u of mirrors, from 8u and 10u in scratch runs at tt and fast

* REPLICA UNIT
* One finger of the unit at its current density, switch on and cascode gate at vcasc. Its drain
* (sense) rises when the replica draws less than the reference, so vcasc is pulled up until
* it draws exactly that. At ss and 1.08 V the loop runs out of pull-up, and with the bleeder off
* there the pass ties vcasc to vdd.
Xrep_hold sense run rep_drain vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xrep_cascode rep_drain vcasc rep_mid vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.11p ad=1.11p ps=6.74u pd=6.74u
Xrep_switch rep_mid run vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsense_r sense sense_ref vss rppd w=0.5u l=60u   $ 40 kohm, sets the loop gain from the replica current to the pass

* PASS
* Xcs matches the sense_ref diode, so near balance the resistor carries almost nothing. A large
* error pulls pa far down and the pass gives milliamperes.
Xcs pa sense cs_source vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcs_gate cs_source run vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xload pa pa vdd vdd sg13_lv_pmos w=48u l=0.5u ng=6 as=11.5p ad=9.12p ps=66.88u pd=50.28u   $ a third of the pass, so the pass still gives three times Xcs's current at balance
Xpass pass_drain pa vdd vdd sg13_lv_pmos w=144u l=0.5u ng=18 as=29.76p ad=27.36p ps=167.44u pd=150.84u   $ wide, so that a small drop carries the bleeder where the loop is at its top
Xpass_gate vcasc run_b pass_drain vdd sg13_lv_pmos w=144u l=0.13u ng=18 as=29.76p ad=27.36p ps=167.44u pd=150.84u   $ as wide as the pass, a few mV

* BLEEDER
* At tt and fast the bleeder must sink more than the current that the running stage couples into
* the cascode gates, or the loop loses hold of vcasc. At ss and 1.08 V the loop is at its top and
* every microampere of bleeder costs pass drop, so the bleeder follows the corner: a PMOS diode
* over an NMOS diode across vdd, less a copy of the flat reference, feeds its mirror. Below the
* reference copy (ss at 1.08 V, either temperature) the bleeder is off and the pass ties vcasc to vdd.
* Xbs_lim holds the pair to twice the copy, so that fast does not get two and a half times the
* bleeder of tt, which cost 2 dB at ff, 1.32 V, 85 C with passives wcs.
Xbs_p bstack bstack vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xbs_n bstack bstack bs_lim vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xbs_lim bs_lim nb bs_src vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xbs_gate bs_src run vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xbm_src bm_out bstack vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 16 uA at tt and 21 uA at fast
Xbm_gate bd run_b bm_out vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xbd_hold bd run bd_drain vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xbd_flat bd_drain nb vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ copy of the nb diode, 2.5 times the reference
Xbd_diode bd_drain bd vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xbleed bleed_drain bd vss vss sg13_lv_nmos w=24u l=0.5u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u   $ about 110 uA at tt and 200 uA at fast
Xbleed_gate vcasc run bleed_drain vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* RESERVOIR
* Thick-oxide gates. A thin-oxide reservoir of the same size let vcasc fall 2.7 % in 500 ns
* between pulses at the fast corner.
Xres1 vss vcasc vss vss sg13_hv_nmos w=100u l=2u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
Xres2 vss vcasc vss vss sg13_hv_nmos w=100u l=2u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
Xres3 vss vcasc vss vss sg13_hv_nmos w=100u l=2u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
Xres4 vss vcasc vss vss sg13_hv_nmos w=100u l=2u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
Xres5 vss vcasc vss vss sg13_hv_nmos w=100u l=2u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
Xres6 vss vcasc vss vss sg13_hv_nmos w=100u l=2u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
Xres7 vss vcasc vss vss sg13_hv_nmos w=100u l=2u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
Xres8 vss vcasc vss vss sg13_hv_nmos w=100u l=2u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
Xres9 vss vcasc vss vss sg13_hv_nmos w=100u l=2u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
Xres10 vss vcasc vss vss sg13_hv_nmos w=100u l=2u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
Xres11 vss vcasc vss vss sg13_hv_nmos w=100u l=2u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
Xres12 vss vcasc vss vss sg13_hv_nmos w=100u l=2u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
Xres13 vss vcasc vss vss sg13_hv_nmos w=100u l=2u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
Xres14 vss vcasc vss vss sg13_hv_nmos w=100u l=2u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
Xres15 vss vcasc vss vss sg13_hv_nmos w=100u l=2u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
Xres16 vss vcasc vss vss sg13_hv_nmos w=100u l=2u ng=10 as=22p ad=19p ps=124.4u pd=103.8u

.ends casc_bias
