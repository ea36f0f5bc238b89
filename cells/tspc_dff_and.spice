* TSPC flip-flop with an AND input, rising edge, q = not (a and b)
.subckt tspc_dff_and a b clk q clr set_b vdd vss

* INPUT STAGE, NAND WHILE CLK IS LOW
* weak pull-ups as in tspc_dff, long because stage 5 holds both off in reset
XMP1 n1 a vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP6 n1 b vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP2 x clk n1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* b, the correction term, sits next to x. With a there instead the operating point at ss,
* -40 C did not converge (gmin and source stepping both failed in the divider bench).
* The stack pulls x down more slowly than one device, which only widens the hold margin.
XMN1 x b n4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN7 n4 a vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* PRECHARGE STAGE
XMP3 y clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN2 y x n2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN3 n2 clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* OUTPUT STAGE, DYNAMIC WHILE CLK IS LOW
* drives about 6 fF of gates and wire
XMP4 q y vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMN4 q clk n3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN5 n3 y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* RESET
XMN6 q clr vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP5 q set_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* wire load estimate
Cwire_q q vss 1f
.ends tspc_dff_and
