HARKO calibration search to -4 dBm and the power at the chosen code
.include $ROOT/cells/harko_analog.spice
.include $ROOT/cells/pa_stage.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param ref_shift=0   $ moved only by the tie test below
.param vcal_cm=0.35 vcal_ref={0.5495 + ref_shift}
.include $ROOT/benches/sources.spice

* WAKE-UP FROM A HELD STATE
* With rewake=1 the first decision starts from the idle state of a second wake-up: everything off,
* code 0000, and both followers' hold nodes (ib and the filtered output) held at 0.65 V, where the
* data pulses of the last wake-up leave them. The hold is released at 5 ns. en rises at 10 ns and
* cal_on, bias_on and code 1000 two reference periods later, the shortest lead that the
* synchroniser allows. harko_cal strobes the comparator at the falling edge after one settle
* cycle, 1.5 periods after cal_on.
.param rewake=0
.param held=0   $ set by the search, 1 only for that first decision
.param period=166.667n
.param en_time=10n
.param cal_time={en_time + 2*period}
.param strobe_time={80n + held*(cal_time + 1.5*period - 80n)}
.csparam rewake={rewake}
.csparam cal_time={cal_time}
.csparam period={period}
* The switches reach the hold nodes by their flattened names and stay open (1e13 ohm) in every
* other decision.
vhold hold_src 0 0.65
vhold_ctl hold_ctl 0 pwl(0 {held} 5n {held} 6n 0)
shold_ib_det hold_src xanalog.ib_det hold_ctl 0 hold_switch
shold_sdet hold_src xanalog.sdet hold_ctl 0 hold_switch
shold_ib_rep hold_src xanalog.ib_rep hold_ctl 0 hold_switch
shold_srep hold_src xanalog.srep hold_ctl 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=100 roff=1e13

* TRIAL CODE
* set by the search below, one transient for each decision
.param bit3=1 bit2=0 bit1=0 bit0=0
vcode3 code3_src 0 pwl(0 {bit3*vdd*(1 - held)} {cal_time} {bit3*vdd*(1 - held)} {cal_time + 1n} {bit3*vdd})
vcode2 code2_src 0 pwl(0 {bit2*vdd*(1 - held)} {cal_time} {bit2*vdd*(1 - held)} {cal_time + 1n} {bit2*vdd})
vcode1 code1_src 0 pwl(0 {bit1*vdd*(1 - held)} {cal_time} {bit1*vdd*(1 - held)} {cal_time + 1n} {bit1*vdd})
vcode0 code0_src 0 pwl(0 {bit0*vdd*(1 - held)} {cal_time} {bit0*vdd*(1 - held)} {cal_time + 1n} {bit0*vdd})
rcode3 code3_src code3_in 1k
rcode2 code2_src code2_in 1k
rcode1 code1_src code1_in 1k
rcode0 code0_src code0_in 1k
xcode3_buf code3 code3_in vbench 0 sg13g2_buf_1
xcode2_buf code2 code2_in vbench 0 sg13g2_buf_1
xcode1_buf code1 code1_in vbench 0 sg13g2_buf_1
xcode0_buf code0 code0_in vbench 0 sg13g2_buf_1

* CALIBRATION ENABLES
* en, cal_on and the bias hold are high from the start, except in the first decision of the
* rewake case, and no pulse comes
vcal_src cal_src 0 pwl(0 {vdd*(1 - held)} {cal_time} {vdd*(1 - held)} {cal_time + 1n} {vdd})
rcal_src cal_src cal_in 1k
xcal_buf cal_on cal_in vbench 0 sg13g2_buf_2
xbias_buf bias_on cal_in vbench 0 sg13g2_buf_1
ven_src en_src 0 pwl(0 {vdd*(1 - held)} {en_time} {vdd*(1 - held)} {en_time + 1n} {vdd})
ren_src en_src en_in 1k
xen_buf en en_in vbench 0 sg13g2_buf_1
xtie_pulse pulse vbench 0 sg13g2_tielo

* COMPARATOR STROBE
* The comparator resets until 80 ns (in the held decision until 1.5 periods after cal_on) and then
* decides, as at a falling reference edge. The logic reads comp_out at the next rising reference
* edge, half a period later.
vstrobe strobe_src 0 pwl(0 0 {strobe_time} 0 {strobe_time + 1n} {vdd})
rstrobe strobe_src strobe_in 50
xstrobe_buf comp_clk strobe_in vbench 0 sg13g2_buf_1

* HARKO WITHOUT ITS DIVIDER
xanalog vdd vdd_pa 0 0 rf_in rf_out pulse cal_on bias_on code3 code2 code1 code0
+ comp_clk vcal_cm vcal_ref comp_out en harko_analog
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
* In the rewake case the first decision is the held one above instead. It also prints sdet and srep
* at cal_on, and the time from cal_on after which each stays within 3 mV of its level before the
* strobe. The later decisions keep the operating point, because by then the hold nodes have
* followed the carrier and the replica for a whole decision and the held state is gone.
* The detector less the replica over the 13.5 ns before each strobe is printed as that decision's
* margin.
*
* A run stops 20 ns after the strobe when the StrongARM's outputs are at the rails and comp_out
* reads the same way, because the latch then holds their decision and nothing changes it before
* the read while comp_clk stays high. Any other run is simulated again up to the read, and fails
* if the comparator has not decided there. With the 16 um2 input pair the losing output takes
* more than 10 ns to reach the rail, so a stop at 10 ns ran every decision twice.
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
    let held = 0
    if rewake = 1 & pass = 0 & bit = 8
      let held = 1
    end
    alterparam held = $&held
    let strobe = 80n
    if held = 1
      let strobe = cal_time + 1.5*period
    end
    let t_stop = strobe + 20n
    let t_probe = strobe + 19.9n
    let t_from = strobe - 13.8n
    let t_to = strobe - 0.3n
    let t_read_stop = strobe + 83.4n
    let t_read = strobe + 83.3n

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
      tran 70p $&t_stop 0 70p
      let transients = transients + 1
      let decision = -1
      let supply = -1
      let detector = -1
      let replica = -1
      let level_a = -1
      let level_b = -1
      meas tran decision find v(comp_out) at=$&t_probe
      meas tran supply find v(vdd) at=$&t_probe
      meas tran level_a find v(xanalog.xcomparator.oa) at=$&t_probe
      meas tran level_b find v(xanalog.xcomparator.ob) at=$&t_probe
      meas tran detector avg v(xanalog.sdet) from=$&t_from to=$&t_to
      meas tran replica avg v(xanalog.srep) from=$&t_from to=$&t_to
      if supply < 0 | decision < -0.5 | level_a < -0.5 | level_b < -0.5 | detector < -0.5 | replica < -0.5
        echo missing measure at trial $&trial, case $&case
        let failed = 1
      end
      if case = 0
        let margin = 1e3*(detector - replica)
        set trial_plot = $curplot
      end
      if case = 0 & held = 1
        let before = time lt t_to
        let det_out = abs(v(xanalog.sdet) - detector) gt 3e-3
        let rep_out = abs(v(xanalog.srep) - replica) gt 3e-3
        let settle_det = 1e9*(vecmax(time*det_out*before) - cal_time)
        let settle_rep = 1e9*(vecmax(time*rep_out*before) - cal_time)
        let strobe_after_cal = 1e9*(strobe - cal_time)
        let start_det = -1
        let start_rep = -1
        meas tran start_det find v(xanalog.sdet) at=$&cal_time
        meas tran start_rep find v(xanalog.srep) at=$&cal_time
        if start_det < -0.5 | start_rep < -0.5
          echo missing measure of the held state
          let failed = 1
        end
        let start_det = 1e3*start_det
        let start_rep = 1e3*start_rep
        echo start_det_mv = $&start_det
        echo start_rep_mv = $&start_rep
        echo settle_det_ns = $&settle_det
        echo settle_rep_ns = $&settle_rep
        echo strobe_after_cal_ns = $&strobe_after_cal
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
        echo not latched 20 ns after the strobe at trial $&trial, case $&case: run on to the read
        reset
        tran 70p $&t_read_stop 0 70p
        let transients = transients + 1
        let decision = -1
        let supply = -1
        let level_a = -1
        let level_b = -1
        meas tran decision find v(comp_out) at=$&t_read
        meas tran supply find v(vdd) at=$&t_read
        meas tran level_a find v(xanalog.xcomparator.oa) at=$&t_read
        meas tran level_b find v(xanalog.xcomparator.ob) at=$&t_read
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
    * A held decision is not at its code until cal_on, so it gives no power.
    if first = 0
      let code = trial
      if held = 0
        let written = trial
        set chosen_plot = $trial_plot
      end
    end
    echo trial $&trial reads $&first
    let bit = floor(bit/2)
  end

  * POWER AT THE CHOSEN CODE
  * The run of the last kept trial holds the carrier at the chosen code well before its strobe.
  * Only a search whose last kept bit is none, or the held decision's, needs a run of its own.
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
    alterparam held = 0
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
