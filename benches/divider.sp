* rz_divider at its four ratios and across rate changes
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/rz_divider.spice

* TOLERANCE
* The bench stalls ('Timestep too small' in a reference buffer) at reltol 1e-3 at tt and fast,
* and at 1e-4 at ff, 1.08 V, 85 C.
.option reltol=1e-5

* SUPPLIES
Vdd vdd 0 {vdd}
Vio vio 0 {vdd}

* SOURCES
* each one reaches the dividers through a kit buffer
* reference with 1 ns edges, rising at 20.5 ns plus whole periods
Vref ref_in 0 PULSE(0 {vdd} 20n 1n 1n 82.333n 166.667n)
* div_run rises 0.3 ns after the second reference edge, like a flip-flop on that edge
Vrun run_in 0 PULSE(0 {vdd} 187.2n 0.5n 0.5n 10u 20u)
Vdata data_in 0 PULSE(0 {vdd} 5n 0.5n 0.5n 10u 20u)
Vhigh high_in 0 {vdd}
Vlow low_in 0 0
* rate changes while running, each well clear of a reference edge
Vup up_in 0 PWL(0 0 1.23u 0 1.2305u {vdd})
Vdown down_in 0 PWL(0 {vdd} 1.9u {vdd} 1.9005u 0)

* DIVIDE BY 2
Xbuf_ref1 ref1 ref_in vio 0 sg13g2_buf_1
Xbuf_run1 run1 run_in vio 0 sg13g2_buf_1
Xbuf_data1 data1 data_in vio 0 sg13g2_buf_1
Xbuf_rate1_1 rate1_1 low_in vio 0 sg13g2_buf_1
Xbuf_rate0_1 rate0_1 low_in vio 0 sg13g2_buf_1
Vdiv1 vdd div_vdd1 0
Xdiv1 ref1 run1 rate1_1 rate0_1 data1 pulse1 bit_clk1 div_vdd1 0 rz_divider
Xload_pulse1 pulse_load1 pulse1 vio 0 sg13g2_inv_2
Cload_pulse1 pulse1 0 10f
Xload_bit_clk1 bit_clk_load1 bit_clk1 vio 0 sg13g2_inv_2
Cload_bit_clk1 bit_clk1 0 10f

* DIVIDE BY 4
Xbuf_ref2 ref2 ref_in vio 0 sg13g2_buf_1
Xbuf_run2 run2 run_in vio 0 sg13g2_buf_1
Xbuf_data2 data2 data_in vio 0 sg13g2_buf_1
Xbuf_rate1_2 rate1_2 low_in vio 0 sg13g2_buf_1
Xbuf_rate0_2 rate0_2 high_in vio 0 sg13g2_buf_1
Vdiv2 vdd div_vdd2 0
Xdiv2 ref2 run2 rate1_2 rate0_2 data2 pulse2 bit_clk2 div_vdd2 0 rz_divider
Xload_pulse2 pulse_load2 pulse2 vio 0 sg13g2_inv_2
Cload_pulse2 pulse2 0 10f
Xload_bit_clk2 bit_clk_load2 bit_clk2 vio 0 sg13g2_inv_2
Cload_bit_clk2 bit_clk2 0 10f

* DIVIDE BY 8, THEN BY 2 AFTER ITS SECOND PULSE
Xbuf_ref3 ref3 ref_in vio 0 sg13g2_buf_1
Xbuf_run3 run3 run_in vio 0 sg13g2_buf_1
Xbuf_data3 data3 data_in vio 0 sg13g2_buf_1
Xbuf_rate1_3 rate1_3 down_in vio 0 sg13g2_buf_1
Xbuf_rate0_3 rate0_3 low_in vio 0 sg13g2_buf_1
Vdiv3 vdd div_vdd3 0
Xdiv3 ref3 run3 rate1_3 rate0_3 data3 pulse3 bit_clk3 div_vdd3 0 rz_divider
Xload_pulse3 pulse_load3 pulse3 vio 0 sg13g2_inv_2
Cload_pulse3 pulse3 0 10f
Xload_bit_clk3 bit_clk_load3 bit_clk3 vio 0 sg13g2_inv_2
Cload_bit_clk3 bit_clk3 0 10f

* DIVIDE BY 20
Xbuf_ref4 ref4 ref_in vio 0 sg13g2_buf_1
Xbuf_run4 run4 run_in vio 0 sg13g2_buf_1
Xbuf_data4 data4 data_in vio 0 sg13g2_buf_1
Xbuf_rate1_4 rate1_4 high_in vio 0 sg13g2_buf_1
Xbuf_rate0_4 rate0_4 high_in vio 0 sg13g2_buf_1
Vdiv4 vdd div_vdd4 0
Xdiv4 ref4 run4 rate1_4 rate0_4 data4 pulse4 bit_clk4 div_vdd4 0 rz_divider
Xload_pulse4 pulse_load4 pulse4 vio 0 sg13g2_inv_2
Cload_pulse4 pulse4 0 10f
Xload_bit_clk4 bit_clk_load4 bit_clk4 vio 0 sg13g2_inv_2
Cload_bit_clk4 bit_clk4 0 10f

* DIVIDE BY 8, THEN BY 20 BETWEEN THE SIXTH AND SEVENTH RING EDGES
Xbuf_ref5 ref5 ref_in vio 0 sg13g2_buf_1
Xbuf_run5 run5 run_in vio 0 sg13g2_buf_1
Xbuf_data5 data5 data_in vio 0 sg13g2_buf_1
Xbuf_rate1_5 rate1_5 high_in vio 0 sg13g2_buf_1
Xbuf_rate0_5 rate0_5 up_in vio 0 sg13g2_buf_1
Vdiv5 vdd div_vdd5 0
Xdiv5 ref5 run5 rate1_5 rate0_5 data5 pulse5 bit_clk5 div_vdd5 0 rz_divider
Xload_pulse5 pulse_load5 pulse5 vio 0 sg13g2_inv_2
Cload_pulse5 pulse5 0 10f
Xload_bit_clk5 bit_clk_load5 bit_clk5 vio 0 sg13g2_inv_2
Cload_bit_clk5 bit_clk5 0 10f

.control
save v(vdd) v(ref1) v(run1) v(pulse1) v(bit_clk1) i(vdiv1) v(pulse2) v(bit_clk2) i(vdiv2) v(pulse3) v(bit_clk3) i(vdiv3) v(pulse4) v(bit_clk4) i(vdiv4)
save v(up_in) v(down_in) v(pulse5) v(xdiv3.g1) v(xdiv5.g1) v(xdiv5.g2) v(xdiv5.g3) v(xdiv5.g4) v(xdiv5.g5)
save v(xdiv5.g6) v(xdiv5.g7) v(xdiv5.g8) v(xdiv5.g9) v(xdiv5.g10)
tran 1n 3.9u 0 5n

* FIRST REFERENCE EDGE AFTER DIV_RUN
let half = 0.5 * v(vdd)[0]
let period = 166.667e-9
let tol = 0.5e-9
let t_run = -1
meas tran t_run when v(run1)=$&half rise=1
let t_edge = -1
meas tran t_edge when v(ref1)=$&half rise=1 td=$&t_run

* PERIOD, WIDTH AND FIRST PULSE OF EACH RATIO
* Every measure starts from -1, so one that fails marks its ratio wrong.
let ratios = vector(4)
let ratios[0] = 2
let ratios[1] = 4
let ratios[2] = 8
let ratios[3] = 20
let ratio_errors = 0
let power_uw = 0
let width_error_ns = 0
foreach n 1 2 3 4
  let index = $n - 1
  let ratio = ratios[index]
  let bad = 0
  if t_run < 0 | t_edge < 0
    let bad = 1
  end
  foreach signal pulse bit_clk
    let rise1 = -1
    let fall1 = -1
    let rise2 = -1
    let fall2 = -1
    meas tran rise1 when v($signal$n)=$&half rise=1
    meas tran fall1 when v($signal$n)=$&half fall=1
    meas tran rise2 when v($signal$n)=$&half rise=2
    meas tran fall2 when v($signal$n)=$&half fall=2
    if rise1 < 0 | fall1 < 0 | rise2 < 0 | fall2 < 0
      let bad = 1
    end
    let first = rise1 - t_edge
    let width1 = fall1 - rise1 - period
    let width2 = fall2 - rise2 - period
    let cycle = rise2 - rise1 - ratio * period
    if first < 0 | first > 2e-9 | abs(width1) > tol | abs(width2) > tol | abs(cycle) > tol
      let bad = 1
    end
    let width_error_ns = max(width_error_ns, 1e9 * max(abs(width1), abs(width2)))
    echo divide by $&ratio $signal: first $&first width $&width1 $&width2 cycle error $&cycle
  end
  let supply = -1
  meas tran supply avg i(vdiv$n) from=$&rise1 to=$&rise2
  let power_uw = max(power_uw, 1e6 * supply * v(vdd)[0])
  let ratio_errors = ratio_errors + bad
end

* RATE CHANGES WHILE RUNNING
* Divider 5 goes from 8 to 20 where the plain Johnson ring locked into three pulses every 20
* periods, and divider 3 from 8 to 2 once its figures above are taken. From six reference periods
* after the change every period is read at its middle. Every pulse must be one period wide and one
* new bit period after the one before, no gap may be longer than a bit period, and the stages that
* the new tap closes must hold a Johnson state (even stages read inverted, at most one step between
* ones and zeros). The state check stands in for a second 0.3 Mb/s pulse, which would take the run
* to 7.2 us. Pulses are found from the samples first, and a measure that still fails leaves
* rate_change_errors out.
let settle = 6
let t_up = -1
meas tran t_up when v(up_in)=$&half rise=1
let t_down = -1
meas tran t_down when v(down_in)=$&half fall=1
let missing = 0
if t_up < 0 | t_down < 0
  let missing = missing + 1
end
let change_times = vector(2)
let change_times[0] = t_up
let change_times[1] = t_down
let new_ratios = vector(2)
let new_ratios[0] = 20
let new_ratios[1] = 2
let flips = 0.5 - 0.5 * cos(pi * vector(10))
let t_stop = time[length(time) - 1]
let rate_change_errors = 0
let change_index = 0
foreach n 5 3
  let t_window = change_times[change_index] + settle * period
  let new_ratio = new_ratios[change_index]
  let stages = new_ratio / 2
  let bad = 0
  let count = 0
  let invalid = 0
  let last = 0
  let was_high = 0
  let periods = 0
  let sample = t_edge + 0.5 * period
  while sample < t_stop
    if sample > t_window
      let periods = periods + 1

      * pulse in this period
      let level = -1
      meas tran level find v(pulse$n) at=$&sample
      if level < -0.5
        let missing = missing + 1
      end
      let high = level gt half
      if high = 1 & was_high = 1
        let bad = bad + 1
      end
      if high = 1 & was_high = 0
        let count = count + 1
        if count = 1 & periods > new_ratio
          let bad = bad + 1
        end
        if count > 1 & periods - last <> new_ratio
          let bad = bad + 1
        end
        let last = periods
        let period_start = sample - 0.5 * period
        let pulse_rise = -1
        meas tran pulse_rise when v(pulse$n)=$&half rise=1 td=$&period_start
        if pulse_rise < 0
          let missing = missing + 1
        end
        if sample + period lt t_stop
          let pulse_fall = -1
          meas tran pulse_fall when v(pulse$n)=$&half fall=1 td=$&pulse_rise
          if abs(pulse_fall - pulse_rise - period) gt tol
            let bad = bad + 1
          end
        end
      end
      let was_high = high

      * ring state in this period
      let steps = 0
      let previous = -1
      foreach k 1 2 3 4 5 6 7 8 9 10
        if $k <= stages
          let level = -1
          meas tran level find v(xdiv{$n}.g$k) at=$&sample
          if level < -0.5
            let missing = missing + 1
          end
          let position = $k - 1
          let bit = abs((level gt half) - flips[position])
          if previous ge 0 & bit <> previous
            let steps = steps + 1
          end
          let previous = bit
        end
      end
      if steps gt 1
        let invalid = invalid + 1
      end
    end
    let sample = sample + period
  end
  if periods - last ge new_ratio
    let bad = bad + 1
  end
  let bad = bad + invalid
  echo divider $n from 8 to $&new_ratio: $&count pulses in $&periods periods after the allowance with $&invalid periods outside the cycle and $&bad errors
  let rate_change_errors = rate_change_errors + bad
  let change_index = change_index + 1
end

* FIGURES
print ratio_errors
print power_uw
print width_error_ns
if missing = 0
  print rate_change_errors
else
  echo $&missing measures of the rate changes failed
end
.endc
.end
