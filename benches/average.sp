HARKO average supply power: bypass, code 15, 1010 at 3 Mb/s
.include $ROOT/cells/harko_core.spice
.include $ROOT/cells/harko_analog.spice
.include $ROOT/cells/rz_divider.spice
.include $ROOT/cells/pa_stage.spice
.include $ROOT/benches/harko_cal_cosim.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vcal_cm=0.35 vcal_ref=0.5495
.include $ROOT/benches/sources.spice
.include $ROOT/benches/fixture.spice

* ENABLE, BYPASS AND CODE 15
ven en_src 0 pwl(0 0 22n 0 23n {vdd})
ren en_src en_in 1k
xen_buf en en_in vbench 0 sg13g2_buf_1
vcore_en core_en en 0   $ casc_bias starts from en itself
xtie_rate1 rate1 vbench 0 sg13g2_tielo
xtie_rate0 rate0 vbench 0 sg13g2_tielo
xtie_bypass bypass vbench 0 sg13g2_tiehi
xtie_code code_in vbench 0 sg13g2_tiehi

* CALIBRATION LOGIC AND DATA SOURCE
xcal ref_clk rst_n en comp_out bypass code_in code_in code_in code_in bit_clk code3 code2 code1 code0
+ cal_on div_run comp_clk bias_on ready data vbench 0 harko_cal_cosim
.model cosim_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/vvp/cosim_1010.vvp"] delay=10p

* INTEGRATION
* trapezoidal steps, about 30 % fewer than gear with the whole core
.option method=trap
.tran 100p 2.4u 0 100p
.save v(rf_out) v(en) v(ready) v(bit_clk) v(xcore.xanalog.on) i(vdd) i(vpa)

.control
run
write average.raw
.endc
.end
