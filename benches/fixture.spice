* 6 MHZ REFERENCE
* first rising edge at 20.5 ns, then every 166.667 ns
vref_src ref_src 0 pulse(0 {vdd} 20n 1n 1n 82.33n 166.667n)
rref_src ref_src ref_in 50
xref_buf ref_clk ref_in vbench 0 sg13g2_buf_4

* RESET
* Released after the first reference edge. A reset that is low from time zero and ends before any
* clock edge gives the logic's flip-flops no edge to reset on in simulation, so they start unknown.
vrst rst_src 0 pwl(0 0 30n 0 31n {vdd})
rrst rst_src rst_in 1k
xrst_buf rst_n rst_in vbench 0 sg13g2_buf_1

* HARKO
xcore vdd vdd_pa 0 0 rf_in rf_out ref_clk data rate1 rate0 div_run cal_on bias_on
+ code3 code2 code1 code0 comp_clk vcal_cm vcal_ref comp_out bit_clk core_en harko_core

* POWER-UP STATE
* The comparator's NOR latch holds through reset, so with comp_clk low from the start the operating
* point lands on its metastable solution, which no real latch keeps. It starts in the 0 state instead.
.ic v(xcore.xanalog.xcomparator.q)=0
