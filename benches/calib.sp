HARKO calibration to -4 dBm and the first pulse at the chosen code
.include $ROOT/cells/harko_core.spice
.include $ROOT/cells/rz_divider.spice
.include $ROOT/cells/pa_stage.spice
.include $ROOT/benches/harko_cal_cosim.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vcal_cm=0.8 vcal_ref=0.9
.include $ROOT/benches/fixture.spice

* ENABLE AND DATA
* en rises just after the first reference edge, and every bit is a '1'
ven en_src 0 pwl(0 0 22n 0 23n {vdd})
ren en_src en_in 1k
xen_buf en en_in vbench 0 sg13g2_buf_1
xtie_rate1 rate1 vbench 0 sg13g2_tielo
xtie_rate0 rate0 vbench 0 sg13g2_tielo
xtie_data data vbench 0 sg13g2_tiehi

* CALIBRATION LOGIC
xcal ref_clk rst_n en comp_out 0 0 0 0 0 code3 code2 code1 code0 cal_on div_run comp_gate bias_on ready vbench 0
+ harko_cal_cosim

.tran 20p 2.1u 0 20p
.save v(rf_out) v(en) v(ready) v(xcore.on) v(code3) v(code2) v(code1) v(code0)

.control
run
write calib.raw
.endc
.end
