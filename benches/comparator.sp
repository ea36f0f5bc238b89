HARKO StrongARM comparator: decisions at 0.5 mV held through reset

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
* Alternating sign at 0.5 mV, four decisions at 0.25 V and four at 0.5 V common mode.
* Each trial changes at the rising reference edge, inside the reset phase.
Vinp inp_src 0 pwl(0 0.24975 171.6667n 0.24975 172.6667n 0.25025 338.3333n 0.25025 339.3333n 0.24975
+ 505n 0.24975 506n 0.25025 671.6667n 0.25025 672.6667n 0.49975 838.3333n 0.49975 839.3333n 0.50025
+ 1005n 0.50025 1006n 0.49975 1171.6667n 0.49975 1172.6667n 0.50025)
Vinn inn_src 0 pwl(0 0.25025 171.6667n 0.25025 172.6667n 0.24975 338.3333n 0.24975 339.3333n 0.25025
+ 505n 0.25025 506n 0.24975 671.6667n 0.24975 672.6667n 0.50025 838.3333n 0.50025 839.3333n 0.49975
+ 1005n 0.49975 1006n 0.50025 1171.6667n 0.50025 1172.6667n 0.49975)
Rinp inp_src inp 1k
Rinn inn_src inn 1k
Cinp inp vss 100f
Cinn inn vss 100f

* DEVICE UNDER TEST AND ITS LOAD
Xdut inp inn clk out vdd vss strongarm
Xload out_b out vdd vss sg13g2_inv_1
Cwire_out out vss 10f

.control
save v(clk) v(out)
tran 20p 1423n

* CHECK EACH DECISION
* Odd decisions expect out high. A decision counts as wrong or lost when out leaves its expected level at any time from
* 10 ns after the clk rise to just before the next one, which covers the whole reset phase.
let decision_errors = 0
let t_decide_ns = 0
let period = 166.6667e-9
let k = 0
while k < 8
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
    if delay*1e9 > t_decide_ns
      let t_decide_ns = delay*1e9
    end
  end
  let k = k + 1
end

print decision_errors
print t_decide_ns
.endc
.end
