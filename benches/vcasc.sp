HARKO cascode bias with the gate drivers and cascode gates as its load: start-up, code step, pulse start
.include $ROOT/cells/pa_stage.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
* casc_bias has its own source so that its current is measured apart
vdd vdd 0 {vdd}
vbias_sup vdd_bias 0 {vdd}
vpa vdd_pa 0 {vdd}
vbench vbench 0 {vdd}   $ bench cells

* SEQUENCE
* bias_on rises at 20 ns with a dead reservoir. The stage runs continuously from 500 to 1500 ns,
* where code 7 steps to 15 at 1000 ns, then rests for 1 us before one 166.7 ns pulse at 2500 ns.
vbias_src bias_src 0 pwl(0 0 20n 0 20.5n {vdd})
rbias_src bias_src bias_in 1k
xbias_buf bias_on bias_in vbench 0 sg13g2_buf_1
von_src on_src 0 pwl(0 0 500n 0 500.5n {vdd} 1500n {vdd} 1500.5n 0 2500n 0 2500.5n {vdd}
+ 2666.7n {vdd} 2667.2n 0)
ron_src on_src on_in 1k
xon_buf on on_in vbench 0 sg13g2_buf_2
vcode3_src code3_src 0 pwl(0 0 1000n 0 1000.5n {vdd})
rcode3_src code3_src code3_in 1k
xcode3_buf code3 code3_in vbench 0 sg13g2_buf_1
xtie2 code2 vbench 0 sg13g2_tiehi
xtie1 code1 vbench 0 sg13g2_tiehi
xtie0 code0 vbench 0 sg13g2_tiehi

* CARRIER AND ANTENNA
vrf rf_src 0 sin(0 0.4 922meg)
rrf rf_src rf_in 50
rant rf_out 0 50

* RF PATH
* The stage's enable port takes bias_on, as in harko_analog: the cascode gates stay at vcasc for
* the whole wake-up and only the driver is pulsed.
xdriver rf_in on bias_on drv vdd 0 pa_driver
xstage drain drv on code3 code2 code1 code0 vcasc vdd 0 pa_stage
xcasc_bias vcasc on bias_on vdd_bias 0 casc_bias
xinductor vdd_pa drain pa_inductor
xmatch drain rf_out 0 pa_match
cwire_drain drain 0 20f   $ estimated wire, array drain to the pad
cwire_drain_pad drain 0 100f   $ estimated, bond pad and ESD stack
cwire_rf rf_out 0 30f   $ estimated wire
cwire_rf_pad rf_out 0 100f   $ estimated, bond pad and ESD stack
cwire_rf_plate rf_out 0 80f   $ estimated, C1 bottom plate to substrate

* DEAD RESERVOIR
.ic v(vcasc)=0

.tran 20p 2700n 0 20p
.save v(vcasc) v(bias_on) v(on) v(code3) v(rf_out) i(vbias_sup)

.control
run
write vcasc.raw
.endc
.end
