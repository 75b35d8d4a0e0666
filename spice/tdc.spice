* tdc

* VERNIER STAGES
* Both lines see one load at each tap (arbiter clock and data gates, real or dummy); the slow
* line adds a MOS capacitor on the inner node.
.subckt tdc_stage_fast in out vdd vss
XMN1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ 0.5u: ~48 ps per inverter at tt with its taps
XMP1 mid in vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1  $ 1.5x n: near-equal rise and fall
XMN2 out mid vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ as first inverter
XMP2 out mid vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 $ as first inverter
XMDN vss out vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 $ dummy arbiter data input
XMDP vdd out vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 $ dummy arbiter data input
Cw_mid mid vss 0.5f $ wire estimate
Cw_out out vss 1f   $ wire estimate, 5 um stage pitch
.ends tdc_stage_fast

.subckt tdc_stage_slow in out vdd vss wc=1u
XMN1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ as fast stage
XMP1 mid in vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1  $ as fast stage
XMN2 out mid vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ as fast stage
XMP2 out mid vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 $ as fast stage
XMC vss mid vss vss sg13_lv_nmos w={wc} l=0.13u ng=1   $ 1u: 10 ps step at tt
XMDN vss out vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ dummy arbiter clock input
XMDP vdd out vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 $ dummy arbiter clock input
Cw_mid mid vss 0.5f $ wire estimate
Cw_out out vss 1f   $ wire estimate, 5 um stage pitch
.ends tdc_stage_slow

.subckt tdc ref div64 en clk_ref2 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 lead vdd vss

* REFERENCE BUFFER AND DIVIDE BY TWO
Xref_in ref_n ref vdd vss sg13g2_inv_1  $ small input load; also clocks the timeout
Xref_buf ref_p ref_n vdd vss sg13g2_inv_2  $ sharp clock edge for the divide-by-two flop
Xtie high vdd vss sg13g2_tiehi
Xhalf ref2 ref2_n ref_p ref2_n high vdd vss sg13g2_dfrbp_1  $ own inverted output fed back
Xref2_out clk_ref2 ref2 vdd vss sg13g2_buf_4  $ logic clock tree input
Cw_ref2 ref2 vss 3f  $ wire estimate

* PHASE FREQUENCY DETECTOR
Xdiv_in div_n div64 vdd vss sg13g2_inv_1
Xdiv_buf div_p div_n vdd vss sg13g2_inv_1
Xup up up_n div_p high reset_n vdd vss sg13g2_dfrbp_1  $ div64 first: up leads
Xdown down down_n ref2 high reset_n vdd vss sg13g2_dfrbp_1  $ clk_ref2 first: down leads
Xboth both_n up down vdd vss sg13g2_nand2_1
Xdelay both_d both_n vdd vss sg13g2_dlygate4sd1_1  $ reset delay: both flops clear
Xreset reset_n both_d en vdd vss sg13g2_and2_1  $ en low holds the detector clear
Cw_up up vss 3f  $ wire estimate
Cw_down down vss 3f  $ wire estimate

* SIGN
* Cross-coupled NAND gates keep the first of up and down until the reset.
Xwin_up win_up_n up win_down_n vdd vss sg13g2_nand2_1
Xwin_down win_down_n down win_up_n vdd vss sg13g2_nand2_1
Xwin_up_out win_up win_up_n vdd vss sg13g2_inv_1
Xwin_down_out win_down win_down_n vdd vss sg13g2_inv_1
XMwin_n vss win_down vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 $ dummy lead data input
XMwin_p vdd win_down vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 $ dummy lead data input
Xlead_clk lead_clk stop vdd vss sg13g2_dlygate4sd1_1
Xlead lead lead_n lead_clk win_up high vdd vss sg13g2_dfrbp_1

* START AND STOP
* The delayed edges pass only once the sign is known, so start follows the first edge alone and stop
* the second alone; an OR and an AND of both edges would bend the transfer near zero.
Xup_d up_d up vdd vss sg13g2_dlygate4sd1_1                 $ 120 ps: longer than the sign decision
Xdown_d down_d down vdd vss sg13g2_dlygate4sd1_1
Xstart_up start_up up_d win_up vdd vss sg13g2_nand2_1
Xstart_down start_down down_d win_down vdd vss sg13g2_nand2_1
Xstart start start_up start_down high vdd vss sg13g2_nand3_1 $ matches the stop gate
Xstop_up stop_up down_d win_up vdd vss sg13g2_nand2_1
Xstop_down stop_down up_d win_down vdd vss sg13g2_nand2_1
Xstop stop stop_up stop_down timeout_n vdd vss sg13g2_nand3_1
Xstop_d stop stop_d vdd vss tdc_stage_slow wc=2u            $ offset: arbiter setup time; q = 1 while the sign is deciding

* TIMEOUT
* A measurement still waiting for its second edge at the falling reference edge inside clk_ref2 high
* forces a stop, so a late or missing stop reads full scale before the logic samples. Waiting is
* one PFD output high, not start high: start outlasts the real stop by the reset time, and a
* forced stop then would capture zeros.
Xwaiting waiting up down vdd vss sg13g2_xor2_1              $ one edge in, stop still to come
Xpending pending waiting ref2 vdd vss sg13g2_and2_1
Xtimeout timeout timeout_n ref_n pending high vdd vss sg13g2_dfrbp_1

* VERNIER LINES
Xs0 start s0 vdd vss tdc_stage_slow
Xs1 s0 s1 vdd vss tdc_stage_slow
Xs2 s1 s2 vdd vss tdc_stage_slow
Xs3 s2 s3 vdd vss tdc_stage_slow
Xs4 s3 s4 vdd vss tdc_stage_slow
Xs5 s4 s5 vdd vss tdc_stage_slow
Xs6 s5 s6 vdd vss tdc_stage_slow
Xs7 s6 s7 vdd vss tdc_stage_slow
Xs8 s7 s8 vdd vss tdc_stage_slow
Xs9 s8 s9 vdd vss tdc_stage_slow
Xs10 s9 s10 vdd vss tdc_stage_slow
Xs11 s10 s11 vdd vss tdc_stage_slow
Xs12 s11 s12 vdd vss tdc_stage_slow  $ end load
Xf0 stop_d f0 vdd vss tdc_stage_fast
Xf1 f0 f1 vdd vss tdc_stage_fast
Xf2 f1 f2 vdd vss tdc_stage_fast
Xf3 f2 f3 vdd vss tdc_stage_fast
Xf4 f3 f4 vdd vss tdc_stage_fast
Xf5 f4 f5 vdd vss tdc_stage_fast
Xf6 f5 f6 vdd vss tdc_stage_fast
Xf7 f6 f7 vdd vss tdc_stage_fast
Xf8 f7 f8 vdd vss tdc_stage_fast
Xf9 f8 f9 vdd vss tdc_stage_fast
Xf10 f9 f10 vdd vss tdc_stage_fast
Xf11 f10 f11 vdd vss tdc_stage_fast
Xf12 f11 f12 vdd vss tdc_stage_fast  $ end load

* ARBITER CLEAR
* Every arbiter is cleared at the clk_ref2 rise, so each capture starts from the same state; a kit
* flop holding its old output needs about 20 ps less setup time than one that flips.
Xclear_delay ref2_delay ref2 vdd vss sg13g2_dlygate4sd2_1 $ 200 ps clear pulse
Xclear_late ref2_late_n ref2_delay vdd vss sg13g2_inv_1
Xclear_pulse clear_pulse_n ref2 ref2_late_n vdd vss sg13g2_nand2_1
Xclear_buf clear_pulse clear_pulse_n vdd vss sg13g2_inv_1
Xclear_drv clear_n clear_pulse vdd vss sg13g2_inv_4       $ 12 reset inputs, 50 fF
Cw_clear clear_n vss 10f $ wire estimate, 60 um along the arbiters

* ARBITERS
Xa0 q0 qn0 f0 s0 clear_n vdd vss sg13g2_dfrbp_1
Xa1 q1 qn1 f1 s1 clear_n vdd vss sg13g2_dfrbp_1
Xa2 q2 qn2 f2 s2 clear_n vdd vss sg13g2_dfrbp_1
Xa3 q3 qn3 f3 s3 clear_n vdd vss sg13g2_dfrbp_1
Xa4 q4 qn4 f4 s4 clear_n vdd vss sg13g2_dfrbp_1
Xa5 q5 qn5 f5 s5 clear_n vdd vss sg13g2_dfrbp_1
Xa6 q6 qn6 f6 s6 clear_n vdd vss sg13g2_dfrbp_1
Xa7 q7 qn7 f7 s7 clear_n vdd vss sg13g2_dfrbp_1
Xa8 q8 qn8 f8 s8 clear_n vdd vss sg13g2_dfrbp_1
Xa9 q9 qn9 f9 s9 clear_n vdd vss sg13g2_dfrbp_1
Xa10 q10 qn10 f10 s10 clear_n vdd vss sg13g2_dfrbp_1
Xa11 q11 qn11 f11 s11 clear_n vdd vss sg13g2_dfrbp_1

.ends tdc
