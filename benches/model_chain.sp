HARKO model parameters from the chain: wake-up, continuous wave at codes 8, 1 and 15, two pulses
.include $ROOT/cells/harko_analog.spice
.include $ROOT/cells/pa_stage.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vcal_cm=0.35 vcal_ref=0.5495
.include $ROOT/benches/sources.spice

* SEQUENCE
* en is high from the operating point, so casc_bias has settled as it has two reference periods
* after a wake-up. bias_on and cal_on rise together at 10 ns and wake the driver from its dead
* state at code 1000. The code then steps at 330 ns to 1 and at 410 ns to 15. cal_on falls at
* 490 ns, and two data pulses of one reference period follow at code 15 (630 ns) and code 1
* (950 ns), each with 100 ns of idle after its end before the idle window that it is read against.
vcode3 code3_src 0 pwl(0 {vdd} 330n {vdd} 331n 0 410n 0 411n {vdd} 940n {vdd} 941n 0)
vcode2 code2_src 0 pwl(0 0 410n 0 411n {vdd} 940n {vdd} 941n 0)
vcode1 code1_src 0 pwl(0 0 410n 0 411n {vdd} 940n {vdd} 941n 0)
vcode0 code0_src 0 pwl(0 0 330n 0 331n {vdd})
rcode3 code3_src code3_in 1k
rcode2 code2_src code2_in 1k
rcode1 code1_src code1_in 1k
rcode0 code0_src code0_in 1k
xcode3_buf code3 code3_in vbench 0 sg13g2_buf_1
xcode2_buf code2 code2_in vbench 0 sg13g2_buf_1
xcode1_buf code1 code1_in vbench 0 sg13g2_buf_1
xcode0_buf code0 code0_in vbench 0 sg13g2_buf_1

vcal_src cal_src 0 pwl(0 0 10n 0 11n {vdd} 490n {vdd} 491n 0)
rcal_src cal_src cal_in 1k
xcal_buf cal_on cal_in vbench 0 sg13g2_buf_2
vbias_src bias_src 0 pwl(0 0 10n 0 11n {vdd})
rbias_src bias_src bias_in 1k
xbias_buf bias_on bias_in vbench 0 sg13g2_buf_1
xtie_en en vbench 0 sg13g2_tiehi

vpulse_src pulse_src 0 pwl(0 0 630n 0 631n {vdd} 796.67n {vdd} 797.67n 0 950n 0 951n {vdd} 1116.67n {vdd}
+ 1117.67n 0)
rpulse_src pulse_src pulse_in 1k
xpulse_buf pulse pulse_in vbench 0 sg13g2_buf_1
xtie_comp_clk comp_clk vbench 0 sg13g2_tielo

* HARKO WITHOUT ITS DIVIDER
xanalog vdd vdd_pa 0 0 rf_in rf_out pulse cal_on bias_on code3 code2 code1 code0
+ comp_clk vcal_cm vcal_ref comp_out en harko_analog
xcomp_load comp_out_b comp_out vbench 0 sg13g2_inv_1
.ic v(xanalog.xcomparator.q)=0

* trapezoidal steps, as in the pulse and channel benches
.option method=trap

.control
save v(rf_out) v(cal_on) v(pulse) v(bias_on) v(xanalog.sdet) v(xanalog.srep) i(vdd) i(vpa)
tran 100p 1260n 0 100p
write model_chain.raw
.endc
.end
