* TSPC flip-flop, rising edge, q = not d
.subckt tspc_dff d clk q clr set_b vdd vss

* INPUT STAGE, TRANSPARENT WHILE CLK IS LOW
* weak pull-up so that x cannot recover through a half-off clock device
XMP1 n1 d vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP2 x clk n1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* min width, x only gates one device
XMN1 x d vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* PRECHARGE STAGE
* precharge has the whole low phase
XMP3 y clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* y must fall before a rising neighbour pulls x down
XMN2 y x n2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN3 n2 clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* OUTPUT STAGE, DYNAMIC WHILE CLK IS LOW
* drives about 6 fF of gates and wire
XMP4 q y vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMN4 q clk n3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN5 n3 y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* RESET
* only used with clk held low, where the output stage is off, so min width
XMN6 q clr vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP5 q set_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* wire load estimate
Cwire_q q vss 1f
.ends tspc_dff
