HARKO StrongARM comparator: decisions held through reset, decision time at 1 mV

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/strongarm.spice
.csparam vhalf={vdd/2}

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* 6 MHZ REFERENCE AND COMPARATOR CLOCK
* The reference rises at 5 ns, so clk evaluates from 88.8 ns in each 166.67 ns period.
Vref ref_src 0 pulse(0 {vdd} 5n 1n 1n 82.333n 166.6667n)
Rref ref_src ref 100
Xclk_inv clk ref vdd vss sg13g2_inv_1
Cwire_clk clk vss 10f

* INPUTS
* Alternating sign, each trial set at the rising reference edge inside the reset phase. Decisions
* 1 to 8 are at 0.5 mV, four at 0.22 V and four at 0.40 V common mode, the ends of where the
* detector and the replica meet over the corners. Decisions 9 to 12 are at 1 mV, two at each.
Vinp inp_src 0 pwl(0 0.21975 171.6667n 0.21975 172.6667n 0.22025 338.3334n 0.22025 339.3334n 0.21975
+ 505.0001n 0.21975 506.0001n 0.22025 671.6668n 0.22025 672.6668n 0.39975 838.3335n 0.39975 839.3335n 0.40025
+ 1005n 0.40025 1006n 0.39975 1171.667n 0.39975 1172.667n 0.40025 1338.334n 0.40025 1339.334n 0.2195
+ 1505n 0.2195 1506n 0.2205 1671.667n 0.2205 1672.667n 0.3995 1838.334n 0.3995 1839.334n 0.4005)
Vinn inn_src 0 pwl(0 0.22025 171.6667n 0.22025 172.6667n 0.21975 338.3334n 0.21975 339.3334n 0.22025
+ 505.0001n 0.22025 506.0001n 0.21975 671.6668n 0.21975 672.6668n 0.40025 838.3335n 0.40025 839.3335n 0.39975
+ 1005n 0.39975 1006n 0.40025 1171.667n 0.40025 1172.667n 0.39975 1338.334n 0.39975 1339.334n 0.2205
+ 1505n 0.2205 1506n 0.2195 1671.667n 0.2195 1672.667n 0.4005 1838.334n 0.4005 1839.334n 0.3995)

* SOURCE IMPEDANCE
* the ripple filters of the detector and the replica
Rinp inp_src inp 6k
Rinn inn_src inn 6k
Cinp inp vss 0.5p
Cinn inn vss 0.5p

* DEVICE UNDER TEST AND ITS LOAD
Xdut inp inn clk out vdd vss strongarm
Xload out_b out vdd vss sg13g2_inv_1
Cwire_out out vss 10f

.control
save v(clk) v(out)
tran 20p 2090n

* CHECK EACH DECISION
* Odd decisions expect out high. A decision counts as wrong or lost when out leaves its expected
* level at any time from 10 ns after the clk rise to just before the next one, which covers the
* whole reset phase. Every decision flips out, so its delay is the clk rise to the out crossing.
let decision_errors = 0
let t_decide_ns = 0
let t_decide_half_ns = 0
let period = 166.6667e-9
let k = 0
while k < 12
  let rise = k + 1
  let tclk = 0
  meas tran tclk when v(clk)=$&vhalf rise=$&rise
  if tclk < 80e-9
    echo "clk edge $&rise missing"
    quit 1
  end
  let from = tclk + 10e-9
  let to = tclk + period - 0.5e-9
  meas tran out_low min v(out) from=$&from to=$&to
  meas tran out_high max v(out) from=$&from to=$&to
  let expect = k - 2*floor(k/2)
  if expect > 0.5
    if out_low < vhalf
      let decision_errors = decision_errors + 1
    end
  else
    if out_high > vhalf
      let decision_errors = decision_errors + 1
    end
  end
  if k > 0
    let tout = 0
    meas tran tout when v(out)=$&vhalf td=$&tclk cross=1
    let delay = tout - tclk
    if delay < 0
      let delay = period
    end
    if delay > period/2
      let delay = period
    end
    if k > 7
      if delay*1e9 > t_decide_ns
        let t_decide_ns = delay*1e9
      end
    else
      if delay*1e9 > t_decide_half_ns
        let t_decide_half_ns = delay*1e9
      end
    end
  end
  let k = k + 1
end

print decision_errors
print t_decide_ns
print t_decide_half_ns
.endc
.end
