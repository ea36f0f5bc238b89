HARKO StrongARM comparator: input offset of one mismatch sample
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/strongarm.spice

* COMMON MODE
* where the detector and the replica meet at the trip at tt (detector bench)
.param vcm=0.30 vdiff=0

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* COMPARATOR CLOCK
* The reference falls at 1 ns, so clk rises and evaluates from about 1.1 ns.
Vref ref_src 0 pwl(0 {vdd} 1n {vdd} 1.2n 0)
Rref ref_src ref 100
Xclk_inv clk ref vdd vss sg13g2_inv_1
Cwire_clk clk vss 10f

* INPUTS
* The ripple filters of the detector and the replica are the source impedance.
Vinp inp_src 0 {vcm + vdiff/2}
Vinn inn_src 0 {vcm - vdiff/2}
Rinp inp_src inp 6k
Rinn inn_src inn 6k
Cinp inp vss 0.5p
Cinn inn vss 0.5p

* DEVICE UNDER TEST AND ITS LOAD
Xdut inp inn clk out vdd vss strongarm
Xload out_b out vdd vss sg13g2_inv_1
Cwire_out out vss 10f

* SEARCH
* Each step is one evaluation from the reset operating point, read from the regenerating
* nodes 9 ns after the strobe. A step still undecided there is run again and read 40 ns after
* the strobe, well before the logic reads comp_out half a period later, because at slow and
* 0.23 V an input within 0.2 mV of the trip takes longer than 9 ns to regenerate.
* oa below ob means that inp won, as comp_out high does. The search spans +-24 mV in
* steps that end at 0.023 mV.
.control
save v(xdut.oa) v(xdut.ob)
let low = -24e-3
let high = 24e-3
let step = 0
let flips = 0
while step < 11
  let middle = (low + high)/2
  alterparam vdiff = $&middle
  reset
  tran 20p 10n 0 20p
  let level_a = -1
  let level_b = -1
  meas tran level_a find v(xdut.oa) at=10n
  meas tran level_b find v(xdut.ob) at=10n
  if level_a < -0.5 | level_b < -0.5
    echo missing measure at step $&step
    quit 1
  end
  let split = level_a - level_b
  if abs(split) < 0.05
    reset
    tran 20p 41n 0 20p
    let level_a = -1
    let level_b = -1
    meas tran level_a find v(xdut.oa) at=41n
    meas tran level_b find v(xdut.ob) at=41n
    if level_a < -0.5 | level_b < -0.5
      echo missing measure at the late read of step $&step
      quit 1
    end
    let split = level_a - level_b
  end
  if abs(split) < 0.05
    echo undecided at step $&step: oa - ob = $&split V
    quit 1
  end
  if split < 0
    let high = middle
    let flips = flips + 1
  else
    let low = middle
  end
  let step = step + 1
end
if flips = 0 | flips = 11
  echo the offset lies outside the search range
  quit 1
end
let offset_mv = 1e3*(low + high)/2
print offset_mv
.endc
.end
