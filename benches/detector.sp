HARKO peak detector and replica on the stage: trip amplitude, ripple and step settling
.include $ROOT/cells/harko_analog.spice
.include $ROOT/cells/pa_stage.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vcal_cm=0.35 vcal_ref=0.5495
.include $ROOT/benches/sources.spice

* CODE SEQUENCE
* The code changes at rising reference edges, as the logic changes it. A staircase from code 3
* to code 11 gives one reading of the detector against the replica at each code, then the
* code falls from 11 to 7 and rises back to 11 for the settling figures.
vcode3 code3_src 0 pwl(0 0 996.7n 0 997.7n {vdd} 1663n {vdd} 1664n 0 2163n 0 2164n {vdd})
vcode2 code2_src 0 pwl(0 0 330n 0 331n {vdd} 996.7n {vdd} 997.7n 0 1663n 0 1664n {vdd} 2163n {vdd} 2164n 0)
vcode1 code1_src 0 pwl(0 {vdd} 330n {vdd} 331n 0 663.3n 0 664.3n {vdd} 996.7n {vdd} 997.7n 0 1330n 0 1331n {vdd})
vcode0 code0_src 0 pwl(0 {vdd} 330n {vdd} 331n 0 496.7n 0 497.7n {vdd} 663.3n {vdd} 664.3n 0 830n 0 831n {vdd}
+ 996.7n {vdd} 997.7n 0 1163n 0 1164n {vdd} 1330n {vdd} 1331n 0 1497n 0 1498n {vdd})
rcode3 code3_src code3_in 1k
rcode2 code2_src code2_in 1k
rcode1 code1_src code1_in 1k
rcode0 code0_src code0_in 1k
xcode3_buf code3 code3_in vbench 0 sg13g2_buf_1
xcode2_buf code2 code2_in vbench 0 sg13g2_buf_1
xcode1_buf code1 code1_in vbench 0 sg13g2_buf_1
xcode0_buf code0 code0_in vbench 0 sg13g2_buf_1

* CALIBRATION ENABLES
vcal_src cal_src 0 {vdd}
rcal_src cal_src cal_in 1k
xcal_buf cal_on cal_in vbench 0 sg13g2_buf_2
xbias_buf bias_on cal_in vbench 0 sg13g2_buf_1
xtie_pulse pulse vbench 0 sg13g2_tielo

* COMPARATOR CLOCK
* The reference starts high and falls at 80 ns, so comp_clk rises (evaluates) at about
* 80.6 ns + k 166.67 ns, 83.9 ns after each code change.
vref ref_src 0 pulse({vdd} 0 80n 1n 1n 82.333n 166.6667n)
rref ref_src ref_clk 100
xclk_inv comp_clk ref_clk vbench 0 sg13g2_inv_1

* HARKO WITHOUT ITS DIVIDER
xanalog vdd vdd_pa 0 0 rf_in rf_out pulse cal_on bias_on code3 code2 code1 code0
+ comp_clk vcal_cm vcal_ref comp_out bias_on harko_analog
xcomp_load comp_out_b comp_out vbench 0 sg13g2_inv_1

.option method=trap

.control
save v(rf_out) v(comp_clk) v(code3) v(vdd) v(vcal_cm) v(vcal_ref) v(xanalog.sdet) v(xanalog.srep)
tran 100p 2415n 0 100p
write detector.raw
.endc
.end
