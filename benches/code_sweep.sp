HARKO RF path output power at one code, always on
.include $ROOT/cells/pa_stage.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* the code is a parameter, swept with signoff sim --at code=...
.param code=15

* SUPPLIES
vdd vdd 0 {vdd}
vpa vdd_pa 0 {vdd}
vbench vbench 0 {vdd}   $ bench cells

* CONTROLS
xtie_on on vbench 0 sg13g2_tiehi
xtie_bias bias_on vbench 0 sg13g2_tiehi
vcode3 code3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode2 code2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode1 code1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode0 code0_src 0 {vdd*(code-2*floor(code/2))}
xbuf3 code3 code3_src vbench 0 sg13g2_buf_1
xbuf2 code2 code2_src vbench 0 sg13g2_buf_1
xbuf1 code1 code1_src vbench 0 sg13g2_buf_1
xbuf0 code0 code0_src vbench 0 sg13g2_buf_1

* CARRIER AND ANTENNA
vrf rf_src 0 sin(0 0.4 922meg)
rrf rf_src rf_in 50
rant rf_out 0 50

* RF PATH
xdriver rf_in on bias_on drv vdd 0 pa_driver
xstage drain_array drv on code3 code2 code1 code0 vcasc vdd vss_array pa_stage
rpath_drain drain_array drain 0.11   $ estimated, array drain to its port: TopMetal2 spines 4.9 um, TopMetal1 straps 4 um
rpath_vss vss_array 0 0.1   $ estimated, array ground to its port: TopMetal2 spines 4.9 um, TopMetal1 straps 4.27 um
xcasc_bias vcasc on bias_on vdd 0 casc_bias
xinductor vdd_pa drain pa_inductor
xmatch drain rf_out 0 pa_match
cwire_drain drain 0 20f   $ estimated wire, array drain to the pad
cwire_drain_pad drain 0 100f   $ estimated, bond pad and ESD stack
cwire_rf rf_out 0 30f   $ estimated wire
cwire_rf_pad rf_out 0 100f   $ estimated, bond pad and ESD stack
cwire_rf_plate rf_out 0 80f   $ estimated, C1 bottom plate to substrate

.tran 10p 50n 0 10p
.save v(rf_out) i(vpa)

.control
run
write code_sweep.raw
.endc
.end
