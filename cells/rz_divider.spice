* RZ pulse divider for 2, 4, 8 and 20
.subckt rz_divider ref_clk div_run rate1 rate0 data pulse bit_clk vdd vss

* Johnson ring of ten inverting flip-flops. Stage k (1, 2, 4, 10) is fed back, so the
* ring counts 2k states. Odd stages reset to 0 and even ones to 1, which is the all-zero
* Johnson state, and g1 AND g2 is high for exactly the one state after it. Only one ring
* bit changes at each edge, so that decode cannot glitch.

* A rate change while the ring runs can leave it in a state outside the new cycle, and a
* plain Johnson ring keeps such a state for good (8 to 20 gave three pulses every 20
* periods). Stages 4 and 5 therefore take an AND of their neighbour and a correction term.
* In Johnson terms (even stages read inverted) stage 4 clears a one in stage 3 that has
* zeros on both sides, and stage 5 fills a zero leaving stage 4 while stages 1 and 5 hold
* ones, which removes runs of three zeros or fewer. Neither term acts in a valid state, so
* the four ratios count as before. From any state the ring is in the cycle of its tap
* within 21 reference periods, and within 16 after a change from a running rate.

* DIV_RUN HOLD DELAY
* div_run comes from logic clocked by the same edge and can arrive before a slow
* ref_clk edge has closed the latch. About 1.6 ns of delay keeps it from passing early
* and clocking the ring one period too soon. Long channels give the delay without a capacitor.
XMD1 div_run_b div_run vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD2 div_run_b div_run vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD9 run_late div_run_b vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD10 run_late div_run_b vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* CLOCK GATE LATCH, TRANSPARENT WHILE REF_CLK IS LOW
* div_run changes while ref_clk is high, so it passes at the falling edge and the
* ring leaves reset while gclk is low.
* min size, refb only drives two latch devices
XMR1 refb ref_clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMR2 refb ref_clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* forward path sized to overpower the keeper
XML1 l1 run_late vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XML2 run_b ref_clk l1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XML3 run_b refb l2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XML4 l2 run_late vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* keeper, min size
XML5 l3 run vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XML6 run_b refb l3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XML7 run_b ref_clk l4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XML8 l4 run vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* run drives the gate and five set devices
XML9 run run_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XML10 run run_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* GATED CLOCK
* NAND sized to drive the 3 um clock inverter in about 0.1 ns
XMG1 gclk_b ref_clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMG2 gclk_b run vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMG3 gclk_b ref_clk gate_mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMG4 gate_mid run vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* about 30 fF of ring clock, edges near 0.1 ns keep the TSPC hold race safe
XMG5 gclk gclk_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.34p ad=0.34p ps=3.68u pd=3.68u
XMG6 gclk gclk_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* DATA RETIMING ON THE FALLING REF_CLK EDGE
* rclk = not ref_clk and div_run. div_run only moves while ref_clk is high, so no latch
* is needed here, and the falling edge before the first pulse is kept.
* rclk drives a single flip-flop
XMD3 r1 ref_clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMD4 rclk div_run_b r1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMD5 rclk ref_clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD6 rclk div_run_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* min size, one flip-flop input
XMD7 data_b data vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD8 data_b data vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xretime data_b rclk data_r div_run_b vdd vdd vss tspc_dff

* JOHNSON RING
Xring1 d1 gclk g1 run_b vdd vdd vss tspc_dff
Xring2 g1 gclk g2 vss run vdd vss tspc_dff
Xring3 g2 gclk g3 run_b vdd vdd vss tspc_dff
Xring4 g3 fix4 gclk g4 vss run vdd vss tspc_dff_and
Xring5 g4 fix5 gclk g5 run_b vdd vdd vss tspc_dff_and
Xring6 g5 gclk g6 vss run vdd vss tspc_dff
Xring7 g6 gclk g7 run_b vdd vdd vss tspc_dff
Xring8 g7 gclk g8 vss run vdd vss tspc_dff
Xring9 g8 gclk g9 run_b vdd vdd vss tspc_dff
Xring10 g9 gclk g10 vss run vdd vss tspc_dff

* RING CORRECTION
* fix4 = NAND(g2, g4), fix5 = NAND(g1, g5)
* min width, each drives two gates in the next input stage and moves at most once a period
* Both PMOS of fix4 are off in reset, so they are long to keep the standby current down. At
* ff, 85 C a 0.15 um PMOS leaks 0.70 nA at 0.13 um length and 0.12 nA at 0.5 um.
XMC1 fix4 g2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMC2 fix4 g4 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMC3 fix4 g2 c4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMC4 c4 g4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMC5 fix5 g1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMC6 fix5 g5 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMC7 fix5 g1 c5 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMC8 c5 g5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* FEEDBACK TAP SELECT
* d1 = g1, not g2, not g4 or not g10 for rate 00, 01, 10, 11
* min size, static selects and a light tap
XMS1 g1_b g1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS2 g1_b g1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS3 rate0_b rate0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS4 rate0_b rate0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS5 rate1_b rate1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS6 rate1_b rate1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* min-size transmission gates, the tap moves at 3 MHz at most
XMTA0n g1_b rate0_b tap_a vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTA0p g1_b rate0 tap_a vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTA1n g2 rate0 tap_a vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTA1p g2 rate0_b tap_a vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTB0n g4 rate0_b tap_b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTB0p g4 rate0 tap_b vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTB1n g10 rate0 tap_b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTB1p g10 rate0_b tap_b vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTC0n tap_a rate1_b tap vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTC0p tap_a rate1 tap vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTC1n tap_b rate1 tap vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTC1p tap_b rate1_b tap vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS7 d1 tap vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS8 d1 tap vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* BIT CLOCK, g1 AND g2
* small NAND keeps the load on the dynamic ring outputs low
XMB1 bit_clk_b g1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB2 bit_clk_b g2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB3 bit_clk_b g1 b1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB4 b1 g2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* drives about 20 fF of gate and wire in 0.2 ns
XMB5 bit_clk bit_clk_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMB6 bit_clk bit_clk_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* PULSE, g1 AND g2 AND RETIMED DATA
* stacked NMOS widened to match the bit_clk NAND's pull-down
XMU1 pulse_b g1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMU2 pulse_b g2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMU3 pulse_b data_r vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMU4 pulse_b g1 p1 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMU5 p1 g2 p2 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMU6 p2 data_r vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
* same drive as bit_clk
XMU7 pulse pulse_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMU8 pulse pulse_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* WIRE LOAD ESTIMATES
Cwire_gclk gclk vss 6f
Cwire_ref ref_clk vss 2f
Cwire_run run vss 2f
Cwire_g1 g1 vss 1f
Cwire_g2 g2 vss 1f
Cwire_tap tap vss 1f
Cwire_fix4 fix4 vss 1f
Cwire_fix5 fix5 vss 1f
Cwire_pulse pulse vss 2f
Cwire_bit_clk bit_clk vss 2f
.ends rz_divider
