HARKO model parameters: divider and calibration logic between pulses with en high
.include $ROOT/cells/rz_divider.spice
.include $ROOT/build/logic/harko_cal.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vbench vbench 0 {vdd}

* REFERENCE AND RESET
* reset is released after the first reference edge, so every flip-flop sees it
vref_src ref_src 0 pulse(0 {vdd} 20n 1n 1n 82.33n 166.667n)
rref_src ref_src ref_in 50
xref_buf ref_clk ref_in vbench 0 sg13g2_buf_4
vrst rst_src 0 pwl(0 0 30n 0 31n {vdd})
rrst rst_src rst_in 1k
xrst_buf rst_n rst_in vbench 0 sg13g2_buf_1

* CONTROLS
* en rises after reset with bypass high, so harko_cal reaches RUN without a search, in the same
* state and with the same clock gating as after one. The divider then runs at 0.3 Mb/s with no data,
* where its ten-stage ring turns one stage at every reference edge.
ven_src en_src 0 pwl(0 0 40n 0 41n {vdd})
ren_src en_src en_in 1k
xen_buf en en_in vbench 0 sg13g2_buf_1
xtie_comp comp vbench 0 sg13g2_tielo
xtie_bypass bypass vbench 0 sg13g2_tiehi
xtie_code_in code_in vbench 0 sg13g2_tielo
xtie_rate1 rate1 vbench 0 sg13g2_tiehi
xtie_rate0 rate0 vbench 0 sg13g2_tiehi
xtie_data data vbench 0 sg13g2_tielo

* DIVIDER AND LOGIC ON THEIR OWN SUPPLY
vlogic vlogic 0 {vdd}
xcal ref_clk rst_n en comp bypass code_in code_in code_in code_in code3 code2 code1 code0 cal_on div_run
+ comp_clk bias_on ready vlogic 0 harko_cal
xdivider ref_clk div_run rate1 rate0 data pulse bit_clk vlogic 0 rz_divider
cload_code3 code3 0 10f   $ estimated, code lines to the stage's NAND gates
cload_code2 code2 0 10f
cload_code1 code1 0 10f
cload_code0 code0 0 10f
cload_pulse pulse 0 15f   $ the stage enable's NOR gate

.control
save v(ref_clk) v(div_run) v(ready) i(vlogic)
save v(xdivider.g1) v(xdivider.g2) v(xdivider.g3) v(xdivider.g4) v(xdivider.g5)
save v(xdivider.g6) v(xdivider.g7) v(xdivider.g8) v(xdivider.g9) v(xdivider.g10)
tran 100p 1800n 0 1n
write model_idle.raw
.endc
.end
