HARKO RF path on at code 15 with no carrier, supplies through bond wires, after a kick through the trip point
.include $ROOT/cells/harko_analog.spice
.include $ROOT/cells/pa_stage.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES AND GROUND THROUGH PADS AND BOND WIRES
* about 1 nH and 0.5 ohm each, so that a loop through the supply impedance can ring
vdd_board vdd_board 0 {vdd}
lbond_vdd vdd_board vdd_bond 1n
rbond_vdd vdd_bond vdd 0.5
vpa_board vpa_board 0 {vdd}
lbond_pa vpa_board vpa_bond 1n
rbond_pa vpa_bond vdd_pa 0.5
lbond_vss vss vss_bond 1n
rbond_vss vss_bond 0 0.5
lbond_vss_pa vss_pa vss_pa_bond 1n   $ the stage's own ground pad
rbond_vss_pa vss_pa_bond 0 0.5
cpad_vdd vdd vss 0.2p        $ estimated pad and ESD
cpad_pa vdd_pa vss_pa 0.2p   $ estimated pad and ESD
vbench vbench 0 {vdd}     $ bench cells

* STAGE ON, CODE 15, CALIBRATION OFF
vpulse_src pulse_src 0 {vdd}
rpulse_src pulse_src pulse_in 1k
xpulse_buf pulse pulse_in vbench 0 sg13g2_buf_2
vbias_src bias_src 0 {vdd}
rbias_src bias_src bias_in 1k
xbias_buf bias_on bias_in vbench 0 sg13g2_buf_1
xtie_code code vbench 0 sg13g2_tiehi
xtie_cal cal_on vbench 0 sg13g2_tielo
xtie_clk comp_clk vbench 0 sg13g2_tielo
vcm_src cm_src 0 0.5
rcm_src cm_src vcal_cm 1k
vref_src refc_src 0 0.7
rref_src refc_src vcal_ref 1k

* KICK, THEN SILENCE
* 0.3 V for 1 ns at 20 ns carries the driver's input well past its trip point
vrf rf_src 0 pulse(0 0.3 20n 0.2n 0.2n 1n 1u)
rrf rf_src rf_in 50

* CORE
xanalog vdd vdd_pa vss vss_pa rf_in rf_out pulse cal_on bias_on code code code code
+ comp_clk vcal_cm vcal_ref comp_out bias_on harko_analog
rant rf_out 0 50

.tran 10p 200n 0 10p
.save v(rf_out) v(rf_src) v(vdd) v(vdd_pa) v(vss) v(vss_pa) v(xanalog.drv) v(xanalog.drain)
+ v(xanalog.xdriver.in) v(xanalog.xdriver.x1) v(xanalog.xdriver.x3)

.control
run
write quiet.raw
.endc
.end
