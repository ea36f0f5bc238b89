HARKO model parameters: detector against replica at two output amplitudes
.include $ROOT/cells/cal_bias.spice
.include $ROOT/cells/peak_detector.spice
.include $ROOT/cells/replica.spice
.include $ROOT/cells/strongarm.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vcal_cm=0.35 vcal_ref=0.5495
.param low=0.195 high=0.235   $ around the 199.5 mV of -4 dBm and the trip above it

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vcm_src cm_src 0 {vcal_cm}
rcm_src cm_src vcal_cm 1k
ccm vcal_cm 0 2p
vrefc_src refc_src 0 {vcal_ref}
rrefc_src refc_src vcal_ref 1k
crefc vcal_ref 0 2p

* OUTPUT CARRIER
* An ideal carrier on rf_out takes the stage out of the reading. Its amplitude steps up at 300 ns,
* the direction in which the detector settles fastest.
vamp amp 0 pwl(0 {low} 300n {low} 301n {high})
brf rf_src 0 v=v(amp)*sin(2*pi*922meg*time)
rrf rf_src rf_out 1
crf rf_out 0 210f   $ the pad, plate and wire loads of harko_analog

* CALIBRATION PATH
* cal_on rises at 10 ns from the operating point with the followers off
vcal_src cal_src 0 pwl(0 0 10n 0 11n {vdd})
rcal_src cal_src cal_in 1k
xcal_buf cal_on cal_in vbench 0 sg13g2_buf_2
xbias cal_on ib_det ib_rep drain_det drain_rep vdd 0 cal_bias
xdetector rf_out vcal_cm ib_det sdet drain_det 0 peak_detector
xreplica vcal_ref ib_rep srep drain_rep 0 replica
csdet sdet 0 2f   $ estimated wire, as in harko_analog
csrep srep 0 2f
cdrain_det drain_det 0 5f
cdrain_rep drain_rep 0 5f
xtie_clk comp_clk vbench 0 sg13g2_tielo
xcomparator sdet srep comp_clk comp_out vdd 0 strongarm   $ input load, held in reset

.option method=trap

.control
save v(rf_out) v(amp) v(sdet) v(srep)
tran 50p 420n 0 50p
write model_detector.raw
.endc
.end
