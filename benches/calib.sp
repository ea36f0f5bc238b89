HARKO calibration to -4 dBm and the first pulse at the chosen code
.include $ROOT/cells/harko_core.spice
.include $ROOT/cells/rz_divider.spice
.include $ROOT/cells/pa_stage.spice
.include $ROOT/benches/harko_cal_cosim.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vcal_cm=0.5 vcal_ref=0.625
.include $ROOT/benches/fixture.spice

* ENABLE AND DATA
* en rises before the first reference edge and the reset ends after it, and every bit is a '1'
ven en_src 0 pwl(0 0 5n 0 6n {vdd})
ren en_src en_in 1k
xen_buf en en_in vbench 0 sg13g2_buf_1
xtie_rate1 rate1 vbench 0 sg13g2_tielo
xtie_rate0 rate0 vbench 0 sg13g2_tielo

* CALIBRATION LOGIC AND DATA SOURCE
xcal ref_clk rst_n en comp_out 0 0 0 0 0 bit_clk code3 code2 code1 code0 cal_on div_run comp_gate bias_on ready data
+ vbench 0 harko_cal_cosim
.model cosim_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/vvp/cosim_ones.vvp"] delay=10p

.tran 100p 2.05u 0 100p
.save v(rf_out) v(en) v(ready) v(xcore.on) v(code3) v(code2) v(code1) v(code0)

.control
run
write calib.raw
.endc
.end
