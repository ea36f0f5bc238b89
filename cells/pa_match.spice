.subckt pa_match drain rf_out vss

* TAPPED CAPACITOR
Xc1 drain rf_out cap_cmim w=51u l=51u   $ series arm, 3.9 pF
Xc2 rf_out vss cap_cmim w=51u l=51u   $ shunt arm, 3.9 pF, 50 ohm seen as about 225 ohm at the drain

.ends pa_match
