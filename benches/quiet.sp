HARKO RF path on at code 15 with no carrier after a 10 mV kick
.include $ROOT/cells/pa_stage.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
vdd vdd 0 {vdd}
vpa vdd_pa 0 {vdd}
vbench vbench 0 {vdd}   $ bench cells

* ENABLES
von_src on_src 0 {vdd}
ron_src on_src on_in 1k
xon_buf on on_in vbench 0 sg13g2_buf_2
vbias_src bias_src 0 {vdd}
rbias_src bias_src bias_in 1k
xbias_buf bias_on bias_in vbench 0 sg13g2_buf_1
xtie_code code vbench 0 sg13g2_tiehi

* SILENT SOURCE WITH A KICK
* 10 mV for 2 ns at 20 ns, with 0.5 ns edges
vrf rf_src 0 pulse(0 10m 20n 0.5n 0.5n 2n 1u)
rrf rf_src rf_in 50

* RF PATH
xdriver rf_in on bias_on drv vdd 0 pa_driver
xstage drain drv on code code code code vdd 0 pa_stage
xinductor vdd_pa drain pa_inductor
xmatch drain rf_out 0 pa_match
cwire_drain drain 0 20f   $ estimated wire, array drain to the pad
cwire_rf rf_out 0 30f   $ estimated wire and pad
rant rf_out 0 50

.tran 10p 200n 0 10p
.save v(rf_out) v(drv) v(rf_src)

.control
run
write quiet.raw
.endc
.end
