HARKO drawn stage at code 15, always on
.include $ROOT/cells/pa_stage.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
vdd15 vdd15 0 {vdd}
vpa15 vdd_pa15 0 {vdd}
vcb15 vdd_cb15 0 {vdd}   $ casc_bias, apart from the driver
vbench vbench 0 {vdd}   $ bench cells

* ENABLES
* on and bias_on are high from the start, so the operating point holds the settled bias
von_src on_src 0 {vdd}
ron_src on_src on_in 1k
xon_buf15 on15 on_in vbench 0 sg13g2_buf_2
vbias_src bias_src 0 {vdd}
rbias_src bias_src bias_in 1k
xbias_buf15 bias_on15 bias_in vbench 0 sg13g2_buf_1

* CODES
* Each code bit leaves a kit buffer, as it leaves a flip-flop of harko_cal. A bare tie cell
* let the NAND gates of the stage kick its output 0.19 V over vdd at a turn-on at fast.
xtie_hi code_hi vbench 0 sg13g2_tiehi
xbuf15_3 code15_3 code_hi vbench 0 sg13g2_buf_1
xbuf15_2 code15_2 code_hi vbench 0 sg13g2_buf_1
xbuf15_1 code15_1 code_hi vbench 0 sg13g2_buf_1
xbuf15_0 code15_0 code_hi vbench 0 sg13g2_buf_1

* CARRIER
vrf rf_src 0 sin(0 0.4 922meg)
rrf15 rf_src rf_in15 50

* CODE 15
xdriver15 rf_in15 on15 bias_on15 drv15 vdd15 0 pa_driver
xstage15 drain_array15 drv15 on15 code15_3 code15_2 code15_1 code15_0 vcasc15 vdd15 vss_array15 pa_stage
rpath_drain15 drain_array15 drain15 0.11   $ estimated, array drain to its port: TopMetal2 spines 4.9 um, TopMetal1 straps 4 um
rpath_vss15 vss_array15 0 0.1   $ estimated, array ground to its port: TopMetal2 spines 4.9 um, TopMetal1 straps 4.27 um
xcasc_bias15 vcasc15 on15 bias_on15 vdd_cb15 0 casc_bias
xinductor15 vdd_pa15 drain15 pa_inductor
xmatch15 drain15 rf_out15 0 pa_match
cwire_drain15 drain15 0 20f   $ estimated wire, array drain to the pad
cwire_drain_pad15 drain15 0 100f   $ estimated, bond pad and ESD stack
cwire_rf15 rf_out15 0 30f   $ estimated wire
cwire_rf_pad15 rf_out15 0 100f   $ estimated, bond pad and ESD stack
cwire_rf_plate15 rf_out15 0 80f   $ estimated, C1 bottom plate to substrate
rant15 rf_out15 0 50

.tran 10p 51n 0 15p
.save v(rf_out15) v(vdd_pa15) i(vpa15)

.control
run
write carrier.raw
.endc
.end
