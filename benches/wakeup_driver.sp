HARKO drawn driver waking at code 15 from a dead input node at each rail
.include $ROOT/cells/pa_stage.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
vdd vdd 0 {vdd}
vpa vdd_pa 0 {vdd}
vbench vbench 0 {vdd}   $ bench cells

* ENABLES
* bias_on is high throughout and on rises at 10 ns
von_src on_src 0 pulse(0 {vdd} 10n 0.5n 0.5n 1u 2u)
ron_src on_src on_in 1k
xon_buf_low on_low on_in vbench 0 sg13g2_buf_2
xon_buf_high on_high on_in vbench 0 sg13g2_buf_2
vbias_src bias_src 0 {vdd}
rbias_src bias_src bias_in 1k
xbias_buf_low bias_on_low bias_in vbench 0 sg13g2_buf_1
xbias_buf_high bias_on_high bias_in vbench 0 sg13g2_buf_1
xtie_code code vbench 0 sg13g2_tiehi

* CARRIER
vrf rf_src 0 sin(0 0.4 922meg)
rrf_low rf_src rf_in_low 50
rrf_high rf_src rf_in_high 50

* RF PATHS
* The stage is enabled by on, as in the core. Its cascode gate drivers run from vdd, the
* highest level that casc_bias gives, so this bench does not wait for the reservoir and the figure
* is the driver's own start.
xdriver_low rf_in_low on_low bias_on_low drv_low vdd 0 pa_driver
xstage_low drain_array_low drv_low on_low code code code code vdd vdd vss_array_low pa_stage
rpath_drain_low drain_array_low drain_low 0.11   $ estimated, array drain to its port: TopMetal2 spines 4.9 um, TopMetal1 straps 4 um
rpath_vss_low vss_array_low 0 0.1   $ estimated, array ground to its port: TopMetal2 spines 4.9 um, TopMetal1 straps 4.27 um
xinductor_low vdd_pa drain_low pa_inductor
xmatch_low drain_low rf_out_low 0 pa_match
cwire_drain_low drain_low 0 20f   $ estimated wire, array drain to the pad
cwire_drain_pad_low drain_low 0 100f   $ estimated, bond pad and ESD stack
cwire_rf_low rf_out_low 0 30f   $ estimated wire
cwire_rf_pad_low rf_out_low 0 100f   $ estimated, bond pad and ESD stack
cwire_rf_plate_low rf_out_low 0 80f   $ estimated, C1 bottom plate to substrate
rant_low rf_out_low 0 50

xdriver_high rf_in_high on_high bias_on_high drv_high vdd 0 pa_driver
xstage_high drain_array_high drv_high on_high code code code code vdd vdd vss_array_high pa_stage
rpath_drain_high drain_array_high drain_high 0.11   $ estimated, array drain to its port: TopMetal2 spines 4.9 um, TopMetal1 straps 4 um
rpath_vss_high vss_array_high 0 0.1   $ estimated, array ground to its port: TopMetal2 spines 4.9 um, TopMetal1 straps 4.27 um
xinductor_high vdd_pa drain_high pa_inductor
xmatch_high drain_high rf_out_high 0 pa_match
cwire_drain_high drain_high 0 20f   $ estimated wire, array drain to the pad
cwire_drain_pad_high drain_high 0 100f   $ estimated, bond pad and ESD stack
cwire_rf_high rf_out_high 0 30f   $ estimated wire
cwire_rf_pad_high rf_out_high 0 100f   $ estimated, bond pad and ESD stack
cwire_rf_plate_high rf_out_high 0 80f   $ estimated, C1 bottom plate to substrate
rant_high rf_out_high 0 50

* DEAD INPUT NODES
* in is labelled in the drawn driver, so the extracted netlist keeps its name.
.ic v(xdriver_low.in)=0 v(xdriver_high.in)={vdd}

.tran 20p 200n 0 20p
.save v(rf_out_low) v(rf_out_high) v(on_low) v(xdriver_low.in) v(xdriver_high.in)

.control
run
write wakeup.raw
.endc
.end
