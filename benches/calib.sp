HARKO calibration search to -4 dBm and the power at the chosen code
.include $ROOT/cells/harko_analog.spice
.include $ROOT/cells/pa_stage.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vcal_cm=0.35 vcal_ref=0.5495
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
* The comparator resets until 100 ns and then decides, as at a falling reference edge. The
* logic reads comp_out at the next rising reference edge, 83.3 ns later. A run stops 15 ns
* after the strobe when the StrongARM's outputs are at the rails and the latch already holds
* their decision, because nothing can change it before the read while comp_clk stays high.
* Any other run is simulated again up to the read.
vstrobe strobe_src 0 pwl(0 0 100n 0 101n {vdd})
rstrobe strobe_src strobe_in 50
xstrobe_buf comp_clk strobe_in vbench 0 sg13g2_buf_1

* HARKO WITHOUT ITS DIVIDER
xanalog vdd vdd_pa 0 rf_in rf_out pulse cal_on bias_on code3 code2 code1 code0
+ comp_clk vcal_cm vcal_ref comp_out harko_analog
xcomp_load comp_out_b comp_out vbench 0 sg13g2_inv_1   $ the logic's input bridge stands for one gate

* LATCH PRESET
* Each decision runs twice, with the NOR latch starting at either state. A comparator that has
* not decided by the read leaves its preset there, so the two runs disagree.
.param preset=0
.ic v(xanalog.xcomparator.q)={preset*vdd} v(xanalog.xcomparator.qb)={(1 - preset)*vdd}

* INTEGRATION
* trapezoidal steps, about 30 % fewer than gear, for 20 samples
.option method=trap

* SEARCH
* Each decision is a transient from the operating point at the trial code. A comparator output of
* 1 means the detector is above the replica and the bit is cleared, as in the calibration logic.
* The last transient runs at the chosen code and is the one written. A missing measure, an output
* more than 10 % of the supply away from both rails, or two presets that read differently leaves
* no raw file, so the post script fails the run. The detector less the replica over the 13.5 ns
* before each strobe is printed as that decision's margin.
.control
save v(vdd) v(rf_out) v(comp_out) v(code3) v(code2) v(code1) v(code0) v(xanalog.sdet) v(xanalog.srep)
let code = 0
let bit = 8
let failed = 0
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
  let reads = 0
  let preset = 0
  while preset < 2
    alterparam preset = $&preset
    reset
    tran 100p 115n 0 100p
    let decision = -1
    let supply = -1
    let detector = -1
    let replica = -1
    let level_a = -1
    let level_b = -1
    meas tran decision find v(comp_out) at=115n
    meas tran supply find v(vdd) at=115n
    meas tran level_a find v(xanalog.xcomparator.oa) at=115n
    meas tran level_b find v(xanalog.xcomparator.ob) at=115n
    meas tran detector avg v(xanalog.sdet) from=86.2n to=99.7n
    meas tran replica avg v(xanalog.srep) from=86.2n to=99.7n
    if supply < 0 | decision < -0.5 | level_a < -0.5 | level_b < -0.5 | detector < -0.5 | replica < -0.5
      echo missing measure at trial $&trial, preset $&preset
      let failed = 1
    end
    if preset = 0
      let margin = 1e3*(detector - replica)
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
    let settled = 0
    if abs(level_a - level_b) > 0.9*supply
      if decision < 0.1*supply & level_a > level_b
        let settled = 1
      end
      if decision > 0.9*supply & level_a < level_b
        let settled = 1
      end
    end
    if settled = 0
      echo not latched 15 ns after the strobe at trial $&trial, preset $&preset: run on to the read
      reset
      tran 100p 183.4n 0 100p
      meas tran decision find v(comp_out) at=183.3n
      meas tran supply find v(vdd) at=183.3n
    end
    if decision > 0.1*supply & decision < 0.9*supply
      echo no decision at trial $&trial, preset $&preset: comp_out $&decision V
      let failed = 1
    end
    if decision > supply/2
      let reads = reads + 1
    end
    let preset = preset + 1
  end
  if reads = 1
    echo the presets disagree at trial $&trial
    let failed = 1
  end
  if reads = 0
    let code = trial
  end
  echo trial $&trial reads $&reads
  let bit = floor(bit/2)
end
let b3 = floor(code/8)
let b2 = floor(code/4) - 2*floor(code/8)
let b1 = floor(code/2) - 2*floor(code/4)
let b0 = code - 2*floor(code/2)
alterparam bit3 = $&b3
alterparam bit2 = $&b2
alterparam bit1 = $&b1
alterparam bit0 = $&b0
reset
tran 100p 40n 0 100p
echo chosen code $&code
if failed = 0
  write calib.raw
end
.endc
.end
