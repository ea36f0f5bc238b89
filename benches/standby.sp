HARKO standby current with enable low and the reference running
.include $ROOT/cells/harko_core.spice
.include $ROOT/cells/harko_analog.spice
.include $ROOT/cells/rz_divider.spice
.include $ROOT/cells/pa_stage.spice
.include $ROOT/benches/harko_cal_cosim.spice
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
* d_cosim draws no current, so harko_cal is stood in for by kit cells on their own supply: the two
* synchroniser flip-flops and the gate's latch, which stay clocked, and the 13 flip-flops behind the
* gate (phase, code, cal_on, div_run, comp_gate, bias_on, ready), which only leak. The combinational
* gates of harko_cal are not in this figure until its synthesised netlist replaces these cells.
vlogic vlogic 0 {vdd}
xsync1 sync1 sync1_n ref_clk en rst_n vlogic 0 sg13g2_dfrbp_1
xsync2 sync2 sync2_n ref_clk sync1 rst_n vlogic 0 sg13g2_dfrbp_1
xgate gclk ref_clk sync2 vlogic 0 sg13g2_lgcp_1
cgclk gclk 0 5f   $ estimated wire, gated clock tree stub
xgated1 gated1 gated1_n gclk sync2 rst_n vlogic 0 sg13g2_dfrbp_1
xgated2 gated2 gated2_n gclk gated1 rst_n vlogic 0 sg13g2_dfrbp_1
xgated3 gated3 gated3_n gclk gated2 rst_n vlogic 0 sg13g2_dfrbp_1
xgated4 gated4 gated4_n gclk gated3 rst_n vlogic 0 sg13g2_dfrbp_1
xgated5 gated5 gated5_n gclk gated4 rst_n vlogic 0 sg13g2_dfrbp_1
xgated6 gated6 gated6_n gclk gated5 rst_n vlogic 0 sg13g2_dfrbp_1
xgated7 gated7 gated7_n gclk gated6 rst_n vlogic 0 sg13g2_dfrbp_1
xgated8 gated8 gated8_n gclk gated7 rst_n vlogic 0 sg13g2_dfrbp_1
xgated9 gated9 gated9_n gclk gated8 rst_n vlogic 0 sg13g2_dfrbp_1
xgated10 gated10 gated10_n gclk gated9 rst_n vlogic 0 sg13g2_dfrbp_1
xgated11 gated11 gated11_n gclk gated10 rst_n vlogic 0 sg13g2_dfrbp_1
xgated12 gated12 gated12_n gclk gated11 rst_n vlogic 0 sg13g2_dfrbp_1
xgated13 gated13 gated13_n gclk gated12 rst_n vlogic 0 sg13g2_dfrbp_1

.tran 100p 1.2u 0 100p
.save v(ref_clk) i(vdd) i(vpa) i(vlogic)

.control
run
write standby.raw
.endc
.end
