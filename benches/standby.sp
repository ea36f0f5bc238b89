HARKO standby current with enable low and the reference running
.include $ROOT/cells/harko_core.spice
.include $ROOT/cells/harko_analog.spice
.include $ROOT/cells/rz_divider.spice
.include $ROOT/cells/pa_stage.spice
.include $ROOT/benches/harko_cal_cosim.spice
.include $ROOT/build/logic/harko_cal.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vcal_cm=0.35 vcal_ref=0.5495
.include $ROOT/benches/sources.spice
.include $ROOT/benches/fixture.spice

* ENABLE LOW
xtie_en en vbench 0 sg13g2_tielo
vcore_en core_en en 0
xtie_rate1 rate1 vbench 0 sg13g2_tielo
xtie_rate0 rate0 vbench 0 sg13g2_tielo

* CALIBRATION LOGIC AND DATA SOURCE
xcal ref_clk rst_n en comp_out 0 0 0 0 0 bit_clk code3 code2 code1 code0 cal_on div_run comp_clk bias_on ready data
+ vbench 0 harko_cal_cosim
.model cosim_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/vvp/cosim_1010.vvp"] delay=10p

* LOGIC WHILE IDLE
* d_cosim draws no current, so the synthesised harko_cal stands beside it on its own supply and takes the
* same reset, enable and reference. Its comparator and configuration inputs are tied low. With en low
* only the synchroniser and the clock gate's latch are clocked, and every other cell leaks.
vlogic vlogic 0 {vdd}
xlogic ref_clk rst_n en 0 0 0 0 0 0 logic_code3 logic_code2 logic_code1 logic_code0
+ logic_cal_on logic_div_run logic_comp_clk logic_bias_on logic_ready vlogic 0 harko_cal

* OUTPUT LOADS
cload_code3 logic_code3 0 2f
cload_code2 logic_code2 0 2f
cload_code1 logic_code1 0 2f
cload_code0 logic_code0 0 2f
cload_cal_on logic_cal_on 0 2f
cload_div_run logic_div_run 0 2f
cload_comp_clk logic_comp_clk 0 2f
cload_bias_on logic_bias_on 0 2f
cload_ready logic_ready 0 2f

.tran 100p 1.2u 0 100p
.save v(ref_clk) i(vdd) i(vpa) i(vlogic)

.control
run
write standby.raw
.endc
.end
