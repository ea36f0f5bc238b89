HARKO RF path at codes 15 and 1, always on, then turned off and on at eight carrier phases
.include $ROOT/cells/pa_stage.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
* each chain has its own supplies so that driver and stage power are measured apart
vdd15 vdd15 0 {vdd}
vdd1 vdd1 0 {vdd}
vpa15 vdd_pa15 0 {vdd}
vpa1 vdd_pa1 0 {vdd}
vcb15 vdd_cb15 0 {vdd}   $ casc_bias, apart from the driver
vcb1 vdd_cb1 0 {vdd}
vbench vbench 0 {vdd}   $ bench cells

* ENABLES
* on is high from the start, so the operating point holds the settled bias. After the 25 to 50 ns
* window on falls and rises again eight times, each edge an eighth of a carrier period later in
* the carrier's phase than the one before, so that the ratings see every turn-off and turn-on.
von_src on_src 0 pwl(0 {vdd} 50.0000n {vdd} 50.5000n 0 65.0000n 0 65.5000n {vdd} 80.1356n {vdd}
+ 80.6356n 0 95.1356n 0 95.6356n {vdd} 110.2711n {vdd} 110.7711n 0 125.2711n 0 125.7711n {vdd}
+ 140.4067n {vdd} 140.9067n 0 155.4067n 0 155.9067n {vdd} 170.5423n {vdd} 171.0423n 0
+ 185.5423n 0 186.0423n {vdd} 200.6779n {vdd} 201.1779n 0 215.6779n 0 216.1779n {vdd}
+ 230.8134n {vdd} 231.3134n 0 245.8134n 0 246.3134n {vdd} 260.9490n {vdd} 261.4490n 0
+ 275.9490n 0 276.4490n {vdd})
ron_src on_src on_in 1k
xon_buf15 on15 on_in vbench 0 sg13g2_buf_2
xon_buf1 on1 on_in vbench 0 sg13g2_buf_2
vbias_src bias_src 0 {vdd}
rbias_src bias_src bias_in 1k
xbias_buf15 bias_on15 bias_in vbench 0 sg13g2_buf_1
xbias_buf1 bias_on1 bias_in vbench 0 sg13g2_buf_1

* CODES
* Each code bit leaves a kit buffer, as it leaves a flip-flop of harko_cal. A bare tie cell
* let the NAND gates of the stage kick its output 0.19 V over vdd at a turn-on at fast.
xtie_hi code_hi vbench 0 sg13g2_tiehi
xtie_lo code_lo vbench 0 sg13g2_tielo
xbuf15_3 code15_3 code_hi vbench 0 sg13g2_buf_1
xbuf15_2 code15_2 code_hi vbench 0 sg13g2_buf_1
xbuf15_1 code15_1 code_hi vbench 0 sg13g2_buf_1
xbuf15_0 code15_0 code_hi vbench 0 sg13g2_buf_1
xbuf1_3 code1_3 code_lo vbench 0 sg13g2_buf_1
xbuf1_2 code1_2 code_lo vbench 0 sg13g2_buf_1
xbuf1_1 code1_1 code_lo vbench 0 sg13g2_buf_1
xbuf1_0 code1_0 code_hi vbench 0 sg13g2_buf_1

* CARRIER
vrf rf_src 0 sin(0 0.4 922meg)
rrf15 rf_src rf_in15 50
rrf1 rf_src rf_in1 50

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

* CODE 1
xdriver1 rf_in1 on1 bias_on1 drv1 vdd1 0 pa_driver
xstage1 drain_array1 drv1 on1 code1_3 code1_2 code1_1 code1_0 vcasc1 vdd1 vss_array1 pa_stage
rpath_drain1 drain_array1 drain1 0.11   $ estimated, array drain to its port: TopMetal2 spines 4.9 um, TopMetal1 straps 4 um
rpath_vss1 vss_array1 0 0.1   $ estimated, array ground to its port: TopMetal2 spines 4.9 um, TopMetal1 straps 4.27 um
xcasc_bias1 vcasc1 on1 bias_on1 vdd_cb1 0 casc_bias
xinductor1 vdd_pa1 drain1 pa_inductor
xmatch1 drain1 rf_out1 0 pa_match
cwire_drain1 drain1 0 20f   $ estimated wire, array drain to the pad
cwire_drain_pad1 drain1 0 100f   $ estimated, bond pad and ESD stack
cwire_rf1 rf_out1 0 30f   $ estimated wire
cwire_rf_pad1 rf_out1 0 100f   $ estimated, bond pad and ESD stack
cwire_rf_plate1 rf_out1 0 80f   $ estimated, C1 bottom plate to substrate
rant1 rf_out1 0 50

* SAVED VECTORS AND INTEGRATION
* The ratings read every terminal net of every MOS, whose names in an extracted cell follow the
* layout, so the list is read from the run's own netlist. Saving everything would also keep the
* model's internal nodes, about 4700 vectors. ngspice lower-cases this command, so the script
* finds the project by walking up from the run folder instead of by its path, which may hold
* capitals, and the run folder reaches it on standard input.
* The step limit, not the truncation error, set almost every step at 10 ps. At 15 ps every figure
* stays within 2 mV or 0.01 dB of the 10 ps run, and at 20 ps the HV rating read 5 mV low.
.control
set nets = ( `pwd | sh -c "for level in 1 2 3 4 5 6 7 8; do test -f harko/netlist.py || cd ..; done && python3 -m harko.netlist -"` )
if $#nets < 4
  echo no device nets to save and so no carrier run
else
  save v(rf_out15) v(rf_out1) v(vdd_pa15) i(vpa15) v(vdd15) i(vdd15) $nets
  tran 10p 300n 0 15p
  write carrier.raw
end
.endc
.end
