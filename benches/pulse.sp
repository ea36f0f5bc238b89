HARKO single pulse at 0.3 Mb/s after a long gap, code 15
.include $ROOT/cells/harko_core.spice
.include $ROOT/cells/harko_analog.spice
.include $ROOT/cells/rz_divider.spice
.include $ROOT/cells/pa_stage.spice
.include $ROOT/benches/harko_cal_cosim.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vcal_cm=0.35 vcal_ref=0.5495
.include $ROOT/benches/sources.spice
.include $ROOT/benches/fixture.spice

* STATIC CONTROLS
* rate 11 divides by 20; code 15; no calibration
xtie_rate1 rate1 vbench 0 sg13g2_tiehi
xtie_rate0 rate0 vbench 0 sg13g2_tiehi
xtie_code3 code3 vbench 0 sg13g2_tiehi
xtie_code2 code2 vbench 0 sg13g2_tiehi
xtie_code1 code1 vbench 0 sg13g2_tiehi
xtie_code0 code0 vbench 0 sg13g2_tiehi
xtie_cal_on cal_on vbench 0 sg13g2_tielo
xtie_comp_clk comp_clk vbench 0 sg13g2_tielo

* BIAS HOLD, THEN THE DIVIDER
* the hold starts at 30 ns and the divider at 1024 ns, so the first pulse meets a gap of about 1.16 us
vbias_src bias_src 0 pwl(0 0 30n 0 31n {vdd})
rbias_src bias_src bias_in 1k
xbias_buf bias_on bias_in vbench 0 sg13g2_buf_1
xcore_en_buf core_en bias_in vbench 0 sg13g2_buf_1   $ casc_bias starts with the hold
vrun_src run_src 0 pwl(0 0 1024n 0 1025n {vdd})
rrun_src run_src run_in 1k
xrun_buf div_run run_in vbench 0 sg13g2_buf_1

* DATA SOURCE
* a single '1', then zeros; the logic itself stays idle with en low
xtie_en en vbench 0 sg13g2_tielo
xcal ref_clk rst_n en comp_out 0 0 0 0 0 bit_clk idle_code3 idle_code2 idle_code1 idle_code0
+ idle_cal_on idle_div_run idle_comp_clk idle_bias_on idle_ready data vbench 0 harko_cal_cosim
.model cosim_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/vvp/cosim_one.vvp"] delay=10p

* INTEGRATION
* trapezoidal steps, about 30 % fewer than gear with the whole core
.option method=trap
.tran 100p 1.75u 0 100p
.save v(rf_out) v(xcore.xanalog.on) v(bias_on) v(xcore.xanalog.xdriver.in) v(xcore.xanalog.xdriver.rep) i(vdd) i(vpa)

.control
run
write pulse.raw
.endc
.end
