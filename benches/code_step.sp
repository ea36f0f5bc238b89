HARKO RF path at the codes around -4 dBm, always on, for the code step
.include $ROOT/cells/pa_stage.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
vdd vdd 0 {vdd}
vpa vdd_pa 0 {vdd}
vbench vbench 0 {vdd}   $ bench cells

* CONTROLS
xtie_on on vbench 0 sg13g2_tiehi
xtie_bias bias_on vbench 0 sg13g2_tiehi
xtie_high high vbench 0 sg13g2_tiehi
xtie_low low vbench 0 sg13g2_tielo

* CARRIER
vrf rf_src 0 sin(0 0.4 922meg)
rrf6 rf_src rf_in6 50
rrf7 rf_src rf_in7 50
rrf8 rf_src rf_in8 50
rrf9 rf_src rf_in9 50
rrf10 rf_src rf_in10 50
rrf11 rf_src rf_in11 50

* CODE 6
xdriver6 rf_in6 on bias_on drv6 vdd 0 pa_driver
xstage6 drain6 drv6 on low high high low vcasc6 vdd 0 pa_stage
xcasc_bias6 vcasc6 on bias_on vdd 0 casc_bias
xinductor6 vdd_pa drain6 pa_inductor
xmatch6 drain6 rf_out6 0 pa_match
cwire_drain6 drain6 0 120f   $ estimated wire, bond pad and ESD stack
cwire_rf6 rf_out6 0 210f   $ estimated wire, bond pad, ESD stack and C1 bottom plate
rant6 rf_out6 0 50

* CODE 7
xdriver7 rf_in7 on bias_on drv7 vdd 0 pa_driver
xstage7 drain7 drv7 on low high high high vcasc7 vdd 0 pa_stage
xcasc_bias7 vcasc7 on bias_on vdd 0 casc_bias
xinductor7 vdd_pa drain7 pa_inductor
xmatch7 drain7 rf_out7 0 pa_match
cwire_drain7 drain7 0 120f   $ estimated wire, bond pad and ESD stack
cwire_rf7 rf_out7 0 210f   $ estimated wire, bond pad, ESD stack and C1 bottom plate
rant7 rf_out7 0 50

* CODE 8
xdriver8 rf_in8 on bias_on drv8 vdd 0 pa_driver
xstage8 drain8 drv8 on high low low low vcasc8 vdd 0 pa_stage
xcasc_bias8 vcasc8 on bias_on vdd 0 casc_bias
xinductor8 vdd_pa drain8 pa_inductor
xmatch8 drain8 rf_out8 0 pa_match
cwire_drain8 drain8 0 120f   $ estimated wire, bond pad and ESD stack
cwire_rf8 rf_out8 0 210f   $ estimated wire, bond pad, ESD stack and C1 bottom plate
rant8 rf_out8 0 50

* CODE 9
xdriver9 rf_in9 on bias_on drv9 vdd 0 pa_driver
xstage9 drain9 drv9 on high low low high vcasc9 vdd 0 pa_stage
xcasc_bias9 vcasc9 on bias_on vdd 0 casc_bias
xinductor9 vdd_pa drain9 pa_inductor
xmatch9 drain9 rf_out9 0 pa_match
cwire_drain9 drain9 0 120f   $ estimated wire, bond pad and ESD stack
cwire_rf9 rf_out9 0 210f   $ estimated wire, bond pad, ESD stack and C1 bottom plate
rant9 rf_out9 0 50

* CODE 10
xdriver10 rf_in10 on bias_on drv10 vdd 0 pa_driver
xstage10 drain10 drv10 on high low high low vcasc10 vdd 0 pa_stage
xcasc_bias10 vcasc10 on bias_on vdd 0 casc_bias
xinductor10 vdd_pa drain10 pa_inductor
xmatch10 drain10 rf_out10 0 pa_match
cwire_drain10 drain10 0 120f   $ estimated wire, bond pad and ESD stack
cwire_rf10 rf_out10 0 210f   $ estimated wire, bond pad, ESD stack and C1 bottom plate
rant10 rf_out10 0 50

* CODE 11
xdriver11 rf_in11 on bias_on drv11 vdd 0 pa_driver
xstage11 drain11 drv11 on high low high high vcasc11 vdd 0 pa_stage
xcasc_bias11 vcasc11 on bias_on vdd 0 casc_bias
xinductor11 vdd_pa drain11 pa_inductor
xmatch11 drain11 rf_out11 0 pa_match
cwire_drain11 drain11 0 120f   $ estimated wire, bond pad and ESD stack
cwire_rf11 rf_out11 0 210f   $ estimated wire, bond pad, ESD stack and C1 bottom plate
rant11 rf_out11 0 50

.tran 10p 50n 0 10p
.save v(rf_out6) v(rf_out7) v(rf_out8) v(rf_out9) v(rf_out10) v(rf_out11)

.control
run
write code_step.raw
.endc
.end
