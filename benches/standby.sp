HARKO standby current with enable low and the reference running
.include $ROOT/cells/harko_core.spice
.include $ROOT/cells/harko_analog.spice
.include $ROOT/cells/rz_divider.spice
.include $ROOT/cells/pa_stage.spice
.include $ROOT/benches/harko_cal_cosim.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vcal_cm=0.5 vcal_ref=0.625
.include $ROOT/benches/sources.spice
.include $ROOT/benches/fixture.spice

* ENABLE LOW
xtie_en en vbench 0 sg13g2_tielo
xtie_rate1 rate1 vbench 0 sg13g2_tielo
xtie_rate0 rate0 vbench 0 sg13g2_tielo

* CALIBRATION LOGIC AND DATA SOURCE
xcal ref_clk rst_n en comp_out 0 0 0 0 0 bit_clk code3 code2 code1 code0 cal_on div_run comp_gate bias_on ready data
+ vbench 0 harko_cal_cosim
.model cosim_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/vvp/cosim_1010.vvp"] delay=10p

* CLOCKED PART OF THE LOGIC WHILE IDLE
* d_cosim draws no current, so the cells that the idle clock gate leaves running are simulated
* here as kit cells on their own supply: the two synchroniser flip-flops and the gate's latch.
* The gated cells' leakage is not in this figure.
vlogic vlogic 0 {vdd}
xsync1 sync1 sync1_n ref_clk en rst_n vlogic 0 sg13g2_dfrbp_1
xsync2 sync2 sync2_n ref_clk sync1 rst_n vlogic 0 sg13g2_dfrbp_1
xgate gclk ref_clk sync2 vlogic 0 sg13g2_lgcp_1
cgclk gclk 0 5f   $ estimated wire, gated clock tree stub

.tran 100p 1.2u 0 100p
.save v(ref_clk) i(vdd) i(vpa) i(vlogic)

.control
run
write standby.raw
.endc
.end
