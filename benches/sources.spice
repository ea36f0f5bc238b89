* SUPPLIES
* the stage and the bench cells have their own sources so that each power is measured apart
vdd vdd 0 {vdd}
vpa vdd_pa 0 {vdd}
vbench vbench 0 {vdd}   $ bench cells: reference, control buffers, bridges

* CARRIER AND ANTENNA
vrf rf_src 0 sin(0 0.4 922meg)
rrf rf_src rf_in 50
rant rf_out 0 50

* CALIBRATION REFERENCES
vcm_src cm_src 0 {vcal_cm}
rcm_src cm_src vcal_cm 1k
ccm vcal_cm 0 2p
vrefc_src refc_src 0 {vcal_ref}
rrefc_src refc_src vcal_ref 1k
crefc vcal_ref 0 2p
