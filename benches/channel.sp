HARKO channel: wake-up, calibration to -4 dBm, then 1010 at 3 Mb/s
.include $ROOT/cells/harko_core.spice
.include $ROOT/cells/harko_analog.spice
.include $ROOT/cells/rz_divider.spice
.include $ROOT/cells/pa_stage.spice
.include $ROOT/benches/harko_cal_cosim.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* REFERENCES FOR A -4 DBM TARGET
* the target amplitude is vcal_ref - vcal_cm plus the detector's own offset, set half a step high
.param vcal_cm=0.35 vcal_ref=0.5495

.include $ROOT/benches/sources.spice
.include $ROOT/benches/fixture.spice

* ENABLE
* en rises 2 ns after the first reference edge, the worst case for synchronisation
ven en_src 0 pwl(0 0 22n 0 23n {vdd})
ren en_src en_in 1k
xen_buf en en_in vbench 0 sg13g2_buf_1
vcore_en core_en en 0   $ casc_bias starts from en itself
xtie_rate1 rate1 vbench 0 sg13g2_tielo
xtie_rate0 rate0 vbench 0 sg13g2_tielo

* CALIBRATION LOGIC AND DATA SOURCE
xcal ref_clk rst_n en comp_out 0 0 0 0 0 bit_clk code3 code2 code1 code0 cal_on div_run comp_clk bias_on ready data
+ vbench 0 harko_cal_cosim
.model cosim_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/vvp/cosim_1010.vvp"] delay=10p

* INTEGRATION
* Trapezoidal steps, about 30 % fewer than gear with the whole core. While the stage is on the
* carrier holds the step near 30 ps, so the 200 ps limit only lengthens the steps of the idle gaps.
* The fourth bit slot after ready ends near 2.85 us, and the run stops after it.
.option method=trap
.tran 100p 2.9u 0 200p
.save v(rf_out) v(en) v(ready) v(bit_clk) v(xcore.xanalog.on) v(cal_on) v(comp_clk) v(comp_out)
+ v(code3) v(code2) v(code1) v(code0) v(xcore.xanalog.sdet) v(xcore.xanalog.srep) i(vdd) i(vpa)

.control
run
write channel.raw
.endc
.end
