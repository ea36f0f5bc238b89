HARKO peak detector and replica: ripple, step settling and offset

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/cal_bias.spice
.include $ROOT/cells/peak_detector.spice
.include $ROOT/cells/replica.spice
.include $ROOT/cells/strongarm.spice

* SUPPLY AND ENABLE
Vdd vdd 0 {vdd}
Vss vss 0 0
Von on_src 0 {vdd}
Xon_buf cal_on on_src vdd vss sg13g2_buf_1

* REFERENCES
* vcal_ref equals vcal_cm for the offset reading, then moves 0.1 V up so that both
* comparator inputs meet near the 0.20 V carrier, as they do in a calibration.
Vcm cm_src 0 0.5
Rcm cm_src vcal_cm 10k
Vref_cal ref_cal_src 0 pwl(0 0.5 100n 0.5 101n 0.6)
Rref_cal ref_cal_src vcal_ref 10k

* CARRIER
* Thevenin equivalent of the stage and the 50 ohm antenna. The amplitude steps at rising
* reference edges, where the logic changes the code: 0 -> 0.20 -> 0.37 -> 0.20 V.
Bcarrier carrier 0 V = pwl(time, 0,0, 163.33n,0, 164.33n,0.2, 496.67n,0.2, 497.67n,0.37,
+ 830n,0.37, 831n,0.2, 2u,0.2) * sin(2*3.14159265*922e6*time)
Rcarrier carrier rf_out 25

* COMPARATOR CLOCK
* The reference starts high, so clk rises (evaluates) at 80.5 ns + k 166.67 ns.
Vclk_ref ref_src 0 pulse({vdd} 0 80n 1n 1n 82.333n 166.6667n)
Rclk_ref ref_src ref 100
Xclk_inv clk ref vdd vss sg13g2_inv_1

* DEVICES UNDER TEST AND THEIR LOADS
Xbias cal_on ib_det ib_rep vdd vss cal_bias
Xdetector rf_out vcal_cm ib_det sdet vdd vss peak_detector
Xreplica vcal_ref ib_rep srep vdd vss replica
Xcomparator sdet srep clk comp_out vdd vss strongarm
Xload comp_out_b comp_out vdd vss sg13g2_inv_1
Cwire_out comp_out vss 10f

.control
save v(sdet) v(srep)
tran 10p 1081n 0 20p

* OFFSET WITHOUT CARRIER
meas tran sdet_idle find v(sdet) at=75n
meas tran srep_idle find v(srep) at=75n
let offset_mv = (sdet_idle - srep_idle)*1e3

* SETTLED LEVELS AND RIPPLE
* Each window is the end of a reset phase, just before a strobe, where the comparator reads.
meas tran final_low avg v(sdet) from=400n to=413.5n
meas tran low_max max v(sdet) from=400n to=413.5n
meas tran low_min min v(sdet) from=400n to=413.5n
meas tran final_high avg v(sdet) from=733n to=746.9n
meas tran high_max max v(sdet) from=733n to=746.9n
meas tran high_min min v(sdet) from=733n to=746.9n
let ripple_mv = 1e3*max(low_max - low_min, high_max - high_min)

* SETTLING
* Up step at 496.67 ns, read at the strobe at 580.5 ns. Down step at 830 ns, read at the
* strobe 250 ns later. The settling time is the last exit from the 3 mV band before the read.
let band = 3e-3
let final = final_high
let t_step = 496.67e-9
let t_read = 580.3e-9
let settle = 0
let pass = 0
while pass < 2
  meas tran win_max max v(sdet) from=$&t_step to=$&t_read
  meas tran win_min min v(sdet) from=$&t_step to=$&t_read
  meas tran win_end find v(sdet) at=$&t_read
  let settle = 0
  if abs(win_end - final) > band
    let settle = t_read - t_step
  else
    let upper = final + band
    let lower = final - band
    if win_max > upper
      meas tran exit_upper when v(sdet)=$&upper from=$&t_step to=$&t_read cross=last
      let settle = max(settle, exit_upper - t_step)
    end
    if win_min < lower
      meas tran exit_lower when v(sdet)=$&lower from=$&t_step to=$&t_read cross=last
      let settle = max(settle, exit_lower - t_step)
    end
  end
  if pass = 0
    let settle_up_ns = settle*1e9
    let final = final_low
    let t_step = 830e-9
    let t_read = 1080.3e-9
  else
    let settle_down_ns = settle*1e9
  end
  let pass = pass + 1
end

print ripple_mv
print settle_up_ns
print settle_down_ns
print offset_mv
.endc
.end
