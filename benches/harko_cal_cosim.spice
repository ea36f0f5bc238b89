.subckt harko_cal_cosim clk rst_n en comp bypass code_in3 code_in2 code_in1 code_in0 bit_clk
+ code3 code2 code1 code0 cal_on div_run comp_clk bias_on ready data vdd vss

* INPUT BRIDGES
abridge_in [clk rst_n en comp bypass code_in3 code_in2 code_in1 code_in0 bit_clk]
+ [d_clk d_rst_n d_en d_comp d_bypass d_ci3 d_ci2 d_ci1 d_ci0 d_bit_clk] bridge_in
* one threshold and no unknown band, because Verilog takes 1 to x and x to 0 as two negedges
.model bridge_in adc_bridge in_low=0.55 in_high=0.55 rise_delay=10p fall_delay=10p

* LOGIC AND DATA SOURCE
* the deck names the compiled top in its model cosim_vvp, one data pattern for each build
acal [d_clk d_rst_n d_en d_comp d_bypass d_ci3 d_ci2 d_ci1 d_ci0 d_bit_clk]
+ [d_code3 d_code2 d_code1 d_code0 d_cal_on d_div_run d_comp_clk d_bias_on d_ready d_data] cosim_vvp

* OUTPUT BRIDGES AND KIT BUFFERS
* every output reaches a transistor through an sg13g2 buffer, so no ideal edge enters the core
abridge_out [d_code3 d_code2 d_code1 d_code0 d_cal_on d_div_run d_comp_clk d_bias_on d_ready d_data]
+ [a_code3 a_code2 a_code1 a_code0 a_cal_on a_div_run a_comp_clk a_bias_on a_ready a_data] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
xbuf_code3 code3 a_code3 vdd vss sg13g2_buf_1
xbuf_code2 code2 a_code2 vdd vss sg13g2_buf_1
xbuf_code1 code1 a_code1 vdd vss sg13g2_buf_1
xbuf_code0 code0 a_code0 vdd vss sg13g2_buf_1
xbuf_cal_on cal_on a_cal_on vdd vss sg13g2_buf_2
xbuf_div_run div_run a_div_run vdd vss sg13g2_buf_1
xbuf_comp_clk comp_clk a_comp_clk vdd vss sg13g2_buf_1
xbuf_bias_on bias_on a_bias_on vdd vss sg13g2_buf_1
xbuf_ready ready a_ready vdd vss sg13g2_buf_1
xbuf_data data a_data vdd vss sg13g2_buf_1
.ends
