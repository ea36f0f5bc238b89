HARKO model parameters: one data pulse at the calibrated code
.include $ROOT/cells/harko_analog.spice
.include $ROOT/cells/pa_stage.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vcal_cm=0.35 vcal_ref=0.5495
.include $ROOT/benches/sources.spice

* CODE
* set by the model bench to the code that the model's search finds at -4 dBm
.param bit3=0 bit2=1 bit1=1 bit0=0
vcode3 code3_in 0 {bit3*vdd}
vcode2 code2_in 0 {bit2*vdd}
vcode1 code1_in 0 {bit1*vdd}
vcode0 code0_in 0 {bit0*vdd}
xcode3_buf code3 code3_in vbench 0 sg13g2_buf_1
xcode2_buf code2 code2_in vbench 0 sg13g2_buf_1
xcode1_buf code1 code1_in vbench 0 sg13g2_buf_1
xcode0_buf code0 code0_in vbench 0 sg13g2_buf_1

* SEQUENCE
* en and the bias hold are high from the operating point and cal_on stays low. One data pulse of
* one reference period starts at 20 ns, and the idle window starts 100 ns after its end.
xtie_en en vbench 0 sg13g2_tiehi
xtie_bias bias_on vbench 0 sg13g2_tiehi
xtie_cal cal_on vbench 0 sg13g2_tielo
xtie_comp_clk comp_clk vbench 0 sg13g2_tielo
vpulse_src pulse_src 0 pwl(0 0 20n 0 21n {vdd} 186.67n {vdd} 187.67n 0)
rpulse_src pulse_src pulse_in 1k
xpulse_buf pulse pulse_in vbench 0 sg13g2_buf_1

* HARKO WITHOUT ITS DIVIDER
xanalog vdd vdd_pa 0 0 rf_in rf_out pulse cal_on bias_on code3 code2 code1 code0
+ comp_clk vcal_cm vcal_ref comp_out en harko_analog
xcomp_load comp_out_b comp_out vbench 0 sg13g2_inv_1
.ic v(xanalog.xcomparator.q)=0

.option method=trap

.control
save v(rf_out) v(pulse) v(bias_on) i(vdd) i(vpa)
tran 100p 330n 0 100p
write model_pulse.raw
.endc
.end
