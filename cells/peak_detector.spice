.subckt peak_detector rf_out vcal_cm ib sdet drain vss

* COUPLING AND GATE BIAS
* The bottom plate of Cac faces rf_out, the low-impedance side. The bias path is split
* around a small capacitor so that the carrier stays off the vcal_cm line.
Xcac gate rf_out cap_cmim w=50u l=50u                  $ about 3.7 pF, the gate keeps 98 % of the carrier
Xbias_in vcal_cm bias_mid vss rhigh w=0.5u l=17u       $ about 50 kohm
Xbias_out bias_mid gate vss rhigh w=0.5u l=17u         $ about 50 kohm, 0.4 us with Cac
Xbias_cap bias_mid vss cap_cmim w=18u l=18u            $ about 0.5 pF, under 1 % of the carrier reaches vcal_cm

* FOLLOWER AND HOLD
* The drain is switched in cal_bias, so the follower draws nothing while cal_on is low. Its
* capacitor keeps the drain still at 922 MHz, where Cgd would otherwise carry the carrier onto it
* through the switch's 7 kohm.
Xfollow drain gate ib vss sg13_lv_nmos w=36u l=0.8u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u  $ W/L 45, average inversion coefficient about 0.05 at 2 uA
Xdrain_cap drain vss cap_cmim w=18u l=18u              $ 0.5 pF, about 50 times Cgd
Xhold ib vss cap_cmim w=23u l=23u                      $ 0.8 pF

* RIPPLE FILTER
* On the hold node alone, ripple ties the slew rate down, and the up-settling time constant
* is nVt (Chold + Csmooth) / I. A 3 ns RC after it takes the 922 MHz ripple down about 17
* times, so the total capacitance can be small enough to settle within 80 ns.
Xfilter ib sdet vss rppd w=0.5u l=11.5u                $ about 6 kohm
Xsmooth sdet vss cap_cmim w=18u l=18u                  $ 0.5 pF

Cwire_gate gate vss 5f
Cwire_hold ib vss 10f
Cwire_sdet sdet vss 10f
.ends peak_detector
