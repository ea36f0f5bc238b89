HARKO RF path at codes 15 and 1, always on, then turned off
.include $ROOT/cells/pa_stage.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
* each chain has its own supplies so that driver and stage power are measured apart
vdd15 vdd15 0 {vdd}
vdd1 vdd1 0 {vdd}
vpa15 vdd_pa15 0 {vdd}
vpa1 vdd_pa1 0 {vdd}
vbench vbench 0 {vdd}   $ bench cells

* ENABLES
* on falls at 50 ns, so the ratings see the turn-off
von_src on_src 0 pulse({vdd} 0 50n 0.5n 0.5n 1u 2u)
ron_src on_src on_in 1k
xon_buf15 on15 on_in vbench 0 sg13g2_buf_2
xon_buf1 on1 on_in vbench 0 sg13g2_buf_2
vbias_src bias_src 0 {vdd}
rbias_src bias_src bias_in 1k
xbias_buf15 bias_on15 bias_in vbench 0 sg13g2_buf_1
xbias_buf1 bias_on1 bias_in vbench 0 sg13g2_buf_1

* CODES
xtie15_3 code15_3 vbench 0 sg13g2_tiehi
xtie15_2 code15_2 vbench 0 sg13g2_tiehi
xtie15_1 code15_1 vbench 0 sg13g2_tiehi
xtie15_0 code15_0 vbench 0 sg13g2_tiehi
xtie1_3 code1_3 vbench 0 sg13g2_tielo
xtie1_2 code1_2 vbench 0 sg13g2_tielo
xtie1_1 code1_1 vbench 0 sg13g2_tielo
xtie1_0 code1_0 vbench 0 sg13g2_tiehi

* CARRIER
vrf rf_src 0 sin(0 0.4 922meg)
rrf15 rf_src rf_in15 50
rrf1 rf_src rf_in1 50

* CODE 15
xdriver15 rf_in15 on15 bias_on15 drv15 vdd15 0 pa_driver
xstage15 drain15 drv15 on15 code15_3 code15_2 code15_1 code15_0 vdd15 0 pa_stage
xinductor15 vdd_pa15 drain15 pa_inductor
xmatch15 drain15 rf_out15 0 pa_match
cwire_drain15 drain15 0 20f   $ estimated wire, array drain to the pad
cwire_rf15 rf_out15 0 30f   $ estimated wire and pad
rant15 rf_out15 0 50

* CODE 1
xdriver1 rf_in1 on1 bias_on1 drv1 vdd1 0 pa_driver
xstage1 drain1 drv1 on1 code1_3 code1_2 code1_1 code1_0 vdd1 0 pa_stage
xinductor1 vdd_pa1 drain1 pa_inductor
xmatch1 drain1 rf_out1 0 pa_match
cwire_drain1 drain1 0 20f   $ estimated wire, array drain to the pad
cwire_rf1 rf_out1 0 30f   $ estimated wire and pad
rant1 rf_out1 0 50

.tran 10p 70n 0 10p

.save v(rf_out15) v(rf_out1) v(vdd_pa15) v(vdd_pa1) i(vpa15) i(vpa1) i(vdd15)
* every terminal net of the MOS devices, for the ratings
.save v(bias_on1) v(bias_on15) v(code15_0) v(code15_1) v(code15_2) v(code15_3) v(code1_0) v(code1_1)
+ v(code1_2) v(code1_3) v(drain1) v(drain15) v(drv1) v(drv15) v(on1) v(on15) v(vdd15) v(vdd1)
+ v(xdriver1.bias_b) v(xdriver1.foot) v(xdriver1.head) v(xdriver1.in) v(xdriver1.nor_mid)
+ v(xdriver1.on_b) v(xdriver1.rep) v(xdriver1.rep_foot) v(xdriver1.rep_head) v(xdriver1.x1)
+ v(xdriver1.x2) v(xdriver1.x3) v(xdriver15.bias_b) v(xdriver15.foot) v(xdriver15.head)
+ v(xdriver15.in) v(xdriver15.nor_mid) v(xdriver15.on_b) v(xdriver15.rep) v(xdriver15.rep_foot)
+ v(xdriver15.rep_head) v(xdriver15.x1) v(xdriver15.x2) v(xdriver15.x3) v(xstage1.casc0)
+ v(xstage1.casc0_b) v(xstage1.casc1) v(xstage1.casc1_b) v(xstage1.casc2) v(xstage1.casc2_b)
+ v(xstage1.casc3) v(xstage1.casc3_b) v(xstage1.nand0_mid) v(xstage1.nand1_mid) v(xstage1.nand2_mid)
+ v(xstage1.nand3_mid) v(xstage1.xdummy1.mid) v(xstage1.xdummy1.source) v(xstage1.xdummy2.mid)
+ v(xstage1.xdummy2.source) v(xstage1.xunit1.mid) v(xstage1.xunit1.source) v(xstage1.xunit10.mid)
+ v(xstage1.xunit10.source) v(xstage1.xunit11.mid) v(xstage1.xunit11.source) v(xstage1.xunit12.mid)
+ v(xstage1.xunit12.source) v(xstage1.xunit13.mid) v(xstage1.xunit13.source) v(xstage1.xunit14.mid)
+ v(xstage1.xunit14.source) v(xstage1.xunit15.mid) v(xstage1.xunit15.source) v(xstage1.xunit2.mid)
+ v(xstage1.xunit2.source) v(xstage1.xunit3.mid) v(xstage1.xunit3.source) v(xstage1.xunit4.mid)
+ v(xstage1.xunit4.source) v(xstage1.xunit5.mid) v(xstage1.xunit5.source) v(xstage1.xunit6.mid)
+ v(xstage1.xunit6.source) v(xstage1.xunit7.mid) v(xstage1.xunit7.source) v(xstage1.xunit8.mid)
+ v(xstage1.xunit8.source) v(xstage1.xunit9.mid) v(xstage1.xunit9.source) v(xstage15.casc0)
+ v(xstage15.casc0_b) v(xstage15.casc1) v(xstage15.casc1_b) v(xstage15.casc2) v(xstage15.casc2_b)
+ v(xstage15.casc3) v(xstage15.casc3_b) v(xstage15.nand0_mid) v(xstage15.nand1_mid)
+ v(xstage15.nand2_mid) v(xstage15.nand3_mid) v(xstage15.xdummy1.mid) v(xstage15.xdummy1.source)
+ v(xstage15.xdummy2.mid) v(xstage15.xdummy2.source) v(xstage15.xunit1.mid)
+ v(xstage15.xunit1.source) v(xstage15.xunit10.mid) v(xstage15.xunit10.source)
+ v(xstage15.xunit11.mid) v(xstage15.xunit11.source) v(xstage15.xunit12.mid)
+ v(xstage15.xunit12.source) v(xstage15.xunit13.mid) v(xstage15.xunit13.source)
+ v(xstage15.xunit14.mid) v(xstage15.xunit14.source) v(xstage15.xunit15.mid)
+ v(xstage15.xunit15.source) v(xstage15.xunit2.mid) v(xstage15.xunit2.source) v(xstage15.xunit3.mid)
+ v(xstage15.xunit3.source) v(xstage15.xunit4.mid) v(xstage15.xunit4.source) v(xstage15.xunit5.mid)
+ v(xstage15.xunit5.source) v(xstage15.xunit6.mid) v(xstage15.xunit6.source) v(xstage15.xunit7.mid)
+ v(xstage15.xunit7.source) v(xstage15.xunit8.mid) v(xstage15.xunit8.source) v(xstage15.xunit9.mid)
+ v(xstage15.xunit9.source)

.control
run
write carrier.raw
.endc
.end
