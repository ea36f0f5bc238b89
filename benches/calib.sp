HARKO calibration search to -4 dBm and the power at the chosen code
.include $ROOT/cells/harko_analog.spice
.include $ROOT/cells/pa_stage.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param ref_shift=0   $ moved only by the tie test below
.param vcal_cm=0.35 vcal_ref={0.5495 + ref_shift}
.include $ROOT/benches/sources.spice

* TRIAL CODE
* set by the search below, one transient for each decision
.param bit3=1 bit2=0 bit1=0 bit0=0
vcode3 code3_src 0 {bit3*vdd}
vcode2 code2_src 0 {bit2*vdd}
vcode1 code1_src 0 {bit1*vdd}
vcode0 code0_src 0 {bit0*vdd}
rcode3 code3_src code3_in 1k
rcode2 code2_src code2_in 1k
rcode1 code1_src code1_in 1k
rcode0 code0_src code0_in 1k
xcode3_buf code3 code3_in vbench 0 sg13g2_buf_1
xcode2_buf code2 code2_in vbench 0 sg13g2_buf_1
xcode1_buf code1 code1_in vbench 0 sg13g2_buf_1
xcode0_buf code0 code0_in vbench 0 sg13g2_buf_1

* CALIBRATION ENABLES
* cal_on and the bias hold are high from the start, and no pulse comes
vcal_src cal_src 0 {vdd}
rcal_src cal_src cal_in 1k
xcal_buf cal_on cal_in vbench 0 sg13g2_buf_2
xbias_buf bias_on cal_in vbench 0 sg13g2_buf_1
xtie_pulse pulse vbench 0 sg13g2_tielo

* COMPARATOR STROBE
* The comparator resets until 80 ns and then decides, as at a falling reference edge. The logic
* reads comp_out at the next rising reference edge, 83.3 ns later.
vstrobe strobe_src 0 pwl(0 0 80n 0 81n {vdd})
rstrobe strobe_src strobe_in 50
xstrobe_buf comp_clk strobe_in vbench 0 sg13g2_buf_1

* HARKO WITHOUT ITS DIVIDER
xanalog vdd vdd_pa 0 0 rf_in rf_out pulse cal_on bias_on code3 code2 code1 code0
+ comp_clk vcal_cm vcal_ref comp_out bias_on harko_analog
xcomp_load comp_out_b comp_out vbench 0 sg13g2_inv_1   $ the logic's input bridge stands for one gate

* LATCH PRESET
* A decision runs with the NOR latch starting at 0, and again starting at 1 where the preset could
* matter (see the search). A comparator that has not decided by the read leaves its preset there,
* so the two runs disagree.
.param preset=0
.ic v(xanalog.xcomparator.q)={preset*vdd} v(xanalog.xcomparator.qb)={(1 - preset)*vdd}

* INTEGRATION
* Trapezoidal steps of at most 70 ps. At 100 ps the detector read about 2 mV low against a 25 ps
* run, and the two presets saw inputs up to 1 mV apart because the step sequence followed the
* preset. At 70 ps the steps are mostly held at the limit, and the presets' inputs agreed within
* 0.6 mV in the tt and fast samples, inside the 1 mV of the tie test below.
.option method=trap

* SEARCH
* Each decision is a transient from the operating point at the trial code. A comparator output of
* 1 means the detector is above the replica and the bit is cleared, as in the calibration logic.
* The detector less the replica over the 13.5 ns before each strobe is printed as that decision's
* margin.
*
* A run stops 10 ns after the strobe when the StrongARM's outputs are at the rails and comp_out
* reads the same way, because the latch then holds their decision and nothing changes it before
* the read while comp_clk stays high. Any other run is simulated again up to the read, and fails
* if the comparator has not decided there.
*
* The second preset runs when the margin is within 10 mV (six times the comparator's offset
* sigma) or when the first run had not decided at the early stop. Outside that band a decided run
* has already set the latch, and the preset could only tip the StrongARM at an input within its
* own trip.
*
* Where the presets read differently, both presets run again with vcal_ref 1 mV above and 1 mV
* below. If the reading then follows the input, the decision is a tie: the comparator's input at
* the strobe lay within the 1 mV that the detector's ripple moves it with the carrier's phase. The
* logic would read either value, so the search follows both, and the alternative's power is
* written to calib_tie.raw. Presets that still disagree, a second tie, a missing measure or an
* output more than 10 % of the supply from both rails leave no raw file, so the post script fails.
.control
save v(vdd) v(rf_out) v(comp_out) v(code3) v(code2) v(code1) v(code0) v(xanalog.sdet) v(xanalog.srep) v(xanalog.xcomparator.oa) v(xanalog.xcomparator.ob)
* Vectors made before the first run stay in the constant plot and keep their values across runs.
* Those made after a run belong to its plot and are lost at the next one.
let failed = 0
let ties = 0
let margin = 0
let decided = 0
let early = 0
let reading = 0
let transients = 0
let passes = 1
let pass = 0
let tie_code = 0
let tie_bit = 0
while pass < passes
  let code = 0
  let bit = 8
  if pass = 1
    let code = tie_code
    let bit = tie_bit
  end
  let written = -1
  while bit >= 1
    let trial = code + bit
    let b3 = floor(trial/8)
    let b2 = floor(trial/4) - 2*floor(trial/8)
    let b1 = floor(trial/2) - 2*floor(trial/4)
    let b0 = trial - 2*floor(trial/2)
    alterparam bit3 = $&b3
    alterparam bit2 = $&b2
    alterparam bit1 = $&b1
    alterparam bit0 = $&b0

    * PRESETS AND TIE TEST
    * cases 0 and 1 are the two presets, 2 and 3 with vcal_ref raised, 4 and 5 with it lowered
    let case = 0
    let cases = 1
    let first = -1
    let second = -1
    let raised = 0
    let lowered = 0
    while case < cases
      let preset = case - 2*floor(case/2)
      let shift = 0
      if case >= 2
        let shift = 1e-3
      end
      if case >= 4
        let shift = -1e-3
      end
      alterparam preset = $&preset
      alterparam ref_shift = $&shift
      reset
      tran 70p 90n 0 70p
      let transients = transients + 1
      let decision = -1
      let supply = -1
      let detector = -1
      let replica = -1
      let level_a = -1
      let level_b = -1
      meas tran decision find v(comp_out) at=89.9n
      meas tran supply find v(vdd) at=89.9n
      meas tran level_a find v(xanalog.xcomparator.oa) at=89.9n
      meas tran level_b find v(xanalog.xcomparator.ob) at=89.9n
      meas tran detector avg v(xanalog.sdet) from=66.2n to=79.7n
      meas tran replica avg v(xanalog.srep) from=66.2n to=79.7n
      if supply < 0 | decision < -0.5 | level_a < -0.5 | level_b < -0.5 | detector < -0.5 | replica < -0.5
        echo missing measure at trial $&trial, case $&case
        let failed = 1
      end
      if case = 0
        let margin = 1e3*(detector - replica)
        set trial_plot = $curplot
      end
      if case = 0 & pass = 0
        if bit = 8
          echo margin_bit3_mv = $&margin
        end
        if bit = 4
          echo margin_bit2_mv = $&margin
        end
        if bit = 2
          echo margin_bit1_mv = $&margin
        end
        if bit = 1
          echo margin_bit0_mv = $&margin
        end
      end
      if case = 0 & pass = 1
        echo tie branch: trial $&trial margin $&margin mV
      end
      let decided = 0
      if abs(level_a - level_b) > 0.9*supply
        if decision < 0.1*supply & level_a > level_b
          let decided = 1
        end
        if decision > 0.9*supply & level_a < level_b
          let decided = 1
        end
      end
      let early = decided
      if decided = 0
        echo not latched 10 ns after the strobe at trial $&trial, case $&case: run on to the read
        reset
        tran 70p 163.4n 0 70p
        let transients = transients + 1
        let decision = -1
        let supply = -1
        let level_a = -1
        let level_b = -1
        meas tran decision find v(comp_out) at=163.3n
        meas tran supply find v(vdd) at=163.3n
        meas tran level_a find v(xanalog.xcomparator.oa) at=163.3n
        meas tran level_b find v(xanalog.xcomparator.ob) at=163.3n
        if supply < 0 | decision < -0.5 | level_a < -0.5 | level_b < -0.5
          echo missing measure at the read at trial $&trial, case $&case
          let failed = 1
        end
        if abs(level_a - level_b) > 0.9*supply
          if decision < 0.1*supply & level_a > level_b
            let decided = 1
          end
          if decision > 0.9*supply & level_a < level_b
            let decided = 1
          end
        end
        if case = 0
          set trial_plot = $curplot
        end
      end
      if decided = 0
        echo no decision at the read at trial $&trial, case $&case: comp_out $&decision V
        let failed = 1
      end
      let reading = 0
      if decision > supply/2
        let reading = 1
      end
      if case = 0
        let first = reading
        if abs(margin) < 10 | early = 0
          let cases = 2
        end
      end
      if case = 1
        let second = reading
        if second <> first
          let cases = 6
        end
      end
      if case = 2 | case = 3
        let raised = raised + reading
      end
      if case = 4 | case = 5
        let lowered = lowered + reading
      end
      let case = case + 1
    end
    alterparam ref_shift = 0

    * TIE OR FAILURE
    if cases = 6
      if raised = 0 & lowered = 2
        echo tie at trial $&trial: the presets read $&first and $&second, margin $&margin mV
        if pass = 0 & ties = 0
          let ties = 1
          let passes = 2
          let tie_bit = floor(bit/2)
          let tie_code = code
          if second = 0
            let tie_code = trial
          end
        else
          echo a second tie, which the search does not follow
          let failed = 1
        end
      else
        echo the presets disagree at trial $&trial and the reading does not follow 1 mV of input
        let failed = 1
      end
    end
    if first = 0
      let code = trial
      let written = trial
      set chosen_plot = $trial_plot
    end
    echo trial $&trial reads $&first
    let bit = floor(bit/2)
  end

  * POWER AT THE CHOSEN CODE
  * The run of the last kept trial holds the carrier at the chosen code well before its strobe.
  * Only a search that keeps no bit needs a run of its own.
  if written <> code
    let b3 = floor(code/8)
    let b2 = floor(code/4) - 2*floor(code/8)
    let b1 = floor(code/2) - 2*floor(code/4)
    let b0 = code - 2*floor(code/2)
    alterparam bit3 = $&b3
    alterparam bit2 = $&b2
    alterparam bit1 = $&b1
    alterparam bit0 = $&b0
    alterparam preset = 0
    reset
    tran 70p 40n 0 70p
    let transients = transients + 1
    set chosen_plot = $curplot
  end
  if pass = 0
    echo chosen code $&code
    set main_plot = $chosen_plot
  end
  if pass = 1
    echo tie code $&code
    set tie_plot = $chosen_plot
  end
  let pass = pass + 1
end
echo ties = $&ties
echo transients = $&transients
if failed = 0
  setplot $main_plot
  write calib.raw
  if ties = 1
    setplot $tie_plot
    write calib_tie.raw
  end
end
.endc
.end
