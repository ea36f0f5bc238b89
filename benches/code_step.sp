HARKO RF path at the codes around -4 dBm, always on, for the code step
.include $ROOT/cells/pa_stage.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
vdd vdd 0 {vdd}
vpa vdd_pa 0 {vdd}
vbench vbench 0 {vdd}   $ bench cells

* CONTROLS
.param bit3=1 bit2=0 bit1=1 bit0=0
xtie_on on vbench 0 sg13g2_tiehi
xtie_bias bias_on vbench 0 sg13g2_tiehi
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

* CARRIER
vrf rf_src 0 sin(0 0.4 922meg)
rrf rf_src rf_in 50

* RF PATH
xdriver rf_in on bias_on drv vdd 0 pa_driver
xstage drain_array drv on code3 code2 code1 code0 vcasc vdd vss_array pa_stage
rpath_drain drain_array drain 0.11   $ estimated, array drain to its port: TopMetal2 spines 4.9 um, TopMetal1 straps 4 um
rpath_vss vss_array 0 0.1   $ estimated, array ground to its port: TopMetal2 spines 4.9 um, TopMetal1 straps 4.27 um
xcasc_bias vcasc on bias_on vdd 0 casc_bias
xinductor vdd_pa drain pa_inductor
xmatch drain rf_out 0 pa_match
cwire_drain drain 0 120f   $ estimated wire, bond pad and ESD stack
cwire_rf rf_out 0 210f   $ estimated wire, bond pad, ESD stack and C1 bottom plate
rant rf_out 0 50

* CODE WALK
* Each code is a transient of its own from the operating point, written to code_step_CODE.raw.
* The walk starts at code 10 and moves one code at a time towards -4 dBm until two adjacent codes
* bracket it, or until it has passed code 15 or code 1 (low and high start outside the range).
* Power here is the fundamental over 23 whole carrier periods (25 to 49.95 ns). The post script
* measures each code again from its raw file and fails where -4 dBm is not bracketed.
.control
save v(rf_out)
let target = -4
let code = 10
let low = 0
let high = 16
while high - low > 1
  let b3 = floor(code/8)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  alterparam bit3 = $&b3
  alterparam bit2 = $&b2
  alterparam bit1 = $&b1
  alterparam bit0 = $&b0
  reset
  tran 10p 50n 0 10p
  let in_phase = v(rf_out)*cos(2*pi*922e6*time)
  let quadrature = v(rf_out)*sin(2*pi*922e6*time)
  meas tran cosine integ in_phase from=25n to=49.94577n
  meas tran sine integ quadrature from=25n to=49.94577n
  let amplitude = 2*sqrt(cosine^2 + sine^2)/24.94577e-9
  let pdbm = 10*log10(amplitude^2/100/1e-3)
  echo walk code $&code $&pdbm dBm
  write code_step_{$&code}.raw v(rf_out)
  if pdbm > target
    let high = code
    let code = code - 1
  else
    let low = code
    let code = code + 1
  end
end
.endc
.end
