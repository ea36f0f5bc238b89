HARKO cascode bias with the gate drivers and cascode gates as its load: start-up from en, code step, pulse start
.include $ROOT/cells/pa_stage.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
* casc_bias has its own source so that its current is measured apart
vdd vdd 0 {vdd}
vbias_sup vdd_bias 0 {vdd}
vpa vdd_pa 0 {vdd}
vbench vbench 0 {vdd}   $ bench cells

* SEQUENCE
* en rises at 20 ns with a dead reservoir, and the driver's bias_on follows at 200 ns as it would
* after the synchroniser. The stage runs continuously from 300 to 600 ns, where code 7 steps to
* 15 at 450 ns, then rests for 1 us before one 166.7 ns pulse at 1600 ns.
ven_src en_src 0 pwl(0 0 20n 0 20.5n {vdd})
ren_src en_src en_in 1k
xen_buf en en_in vbench 0 sg13g2_buf_1
vbias_src bias_src 0 pwl(0 0 200n 0 200.5n {vdd})
rbias_src bias_src bias_in 1k
xbias_buf bias_on bias_in vbench 0 sg13g2_buf_1
von_src on_src 0 pwl(0 0 300n 0 300.5n {vdd} 600n {vdd} 600.5n 0 1600n 0 1600.5n {vdd}
+ 1766.7n {vdd} 1767.2n 0)
ron_src on_src on_in 1k
xon_buf on on_in vbench 0 sg13g2_buf_2
vcode3_src code3_src 0 pwl(0 0 450n 0 450.5n {vdd})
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
* The stage's enable port takes on, as in harko_analog: each pulse switches the cascode gates
* between 0 and vcasc, which is the load step that casc_bias must recover from.
xdriver rf_in on bias_on drv vdd 0 pa_driver
xstage drain_array drv on code3 code2 code1 code0 vcasc vdd vss_array pa_stage
rpath_drain drain_array drain 0.11   $ estimated, array drain to its port: TopMetal2 spines 4.9 um, TopMetal1 straps 4 um
rpath_vss vss_array 0 0.1   $ estimated, array ground to its port: TopMetal2 spines 4.9 um, TopMetal1 straps 4.27 um
xcasc_bias vcasc on en vdd_bias 0 casc_bias
xinductor vdd_pa drain pa_inductor
xmatch drain rf_out 0 pa_match
cwire_drain drain 0 20f   $ estimated wire, array drain to the pad
cwire_drain_pad drain 0 100f   $ estimated, bond pad and ESD stack
cwire_rf rf_out 0 30f   $ estimated wire
cwire_rf_pad rf_out 0 100f   $ estimated, bond pad and ESD stack
cwire_rf_plate rf_out 0 80f   $ estimated, C1 bottom plate to substrate

* DEAD RESERVOIR
.ic v(vcasc)=0

.tran 20p 1800n 0 20p
.save v(vcasc) v(en) v(on) v(code3) i(vbias_sup)

.control
run
write vcasc.raw
.endc
.end
