.subckt harko_core vdd vdd_pa vss vss_pa rf_in rf_out ref_clk data rate1 rate0 div_run cal_on bias_on
+ code3 code2 code1 code0 comp_clk vcal_cm vcal_ref comp_out bit_clk en

* PULSE TIMING
xdivider ref_clk div_run rate1 rate0 data pulse bit_clk vdd vss rz_divider

* STAGE, DRIVER AND CALIBRATION
xanalog vdd vdd_pa vss vss_pa rf_in rf_out pulse cal_on bias_on code3 code2 code1 code0
+ comp_clk vcal_cm vcal_ref comp_out en harko_analog

.ends
