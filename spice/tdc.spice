* tdc

* VERNIER STAGES
* Both lines load each tap alike, with the next stage and one arbiter input, so the step comes from
* the slow line's MOS capacitor alone.
.subckt tdc_stage_fast in out vdd vss
XMN1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ 0.5u: about 36 ps per inverter with its tap load at tt
XMP1 mid in vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1  $ 1.5x n: near-equal rise and fall
XMN2 out mid vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ as first inverter
XMP2 out mid vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 $ as first inverter
Cw_mid mid vss 0.5f $ wire estimate
Cw_out out vss 1f   $ wire estimate, 5 um stage pitch
.ends tdc_stage_fast

.subckt tdc_stage_slow in out vdd vss wc=1u
XMN1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ as fast stage
XMP1 mid in vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1  $ as fast stage
XMN2 out mid vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ as fast stage
XMP2 out mid vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 $ as fast stage
XMC vss mid vss vss sg13_lv_nmos w={wc} l=0.13u ng=1   $ 1u: 11 ps step at tt, 15.7 at ss_hot
Cw_mid mid vss 0.5f $ wire estimate
Cw_out out vss 1f   $ wire estimate, 5 um stage pitch
.ends tdc_stage_slow

* ARBITER
* A cross-coupled NAND pair precharged high at each clk_ref2 rise: the first of the two taps to rise
* pulls its own node low and holds the other high. q is 1 when the slow (START) tap won, and stays so
* when no STOP comes before the logic samples. The winning node is held by charge alone once the
* lines reset, for one clk_ref2 cycle at most.
.subckt tdc_arbiter slow fast preset_n q vdd vss
XMNS1 ns slow vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ tap load as the next stage's n input
XMNS2 xs xf ns vss sg13_lv_nmos w=0.5u l=0.13u ng=1     $ cut by the other side once it has won
XMPS1 xs xf vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1    $ holds the losing node high
XMPS2 xs preset_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ precharge within the pulse
XMNF1 nf fast vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ as slow side
XMNF2 xf xs nf vss sg13_lv_nmos w=0.5u l=0.13u ng=1     $ as slow side
XMPF1 xf xs vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1    $ as slow side
XMPF2 xf preset_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as slow side
XMQN q xs vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1      $ small: keeps the pair's nodes light
XMQP q xs vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1     $ 8 fF of logic input and wire in 0.2 ns
XMDN vss xf vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    $ dummy output gate: equal node loads
XMDP vdd xf vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1   $ dummy output gate
.ends tdc_arbiter

* SIGN AND FIRST BIT
* Two nodes precharged low at each clk_ref2 rise; the START that passes through up or through down
* raises its own node. Only one of them fires in a measurement, so q0 = 1 marks a START and lead
* gives its sign, both held to the next rise. q0 is exact where an arbiter at the sign decision
* could not be: any measured interval, however short, reads at least one step.
.subckt tdc_sign start_up_n start_down_n preset lead q0 vdd vss
XMPU1 nu start_up_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   $ small load on the START gates
XMPU2 su sd nu vdd sg13_lv_pmos w=0.3u l=0.13u ng=1            $ cut once down has won
XMNU1 su sd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1           $ holds the other node low
XMNU2 su preset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1       $ precharge low
XMPD1 nd start_down_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as up side
XMPD2 sd su nd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1            $ as up side
XMND1 sd su vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1           $ as up side
XMND2 sd preset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1       $ as up side
Xlead lead sd vdd vss sg13g2_inv_1
Xnone none su sd vdd vss sg13g2_nor2_1
Xq0 q0 none vdd vss sg13g2_inv_1
.ends tdc_sign

* DITHER
* A vernier stage whose capacitor is split into two switched parts. With its control low a part's
* source and drain sit at vdd and no channel forms, but the part keeps much of its capacitance, so
* the widths come from the levels measured through the PFD, not from the step capacitor's.
.subckt tdc_dither in out dither0 dither1 vdd vss
XMN1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ as vernier stage
XMP1 mid in vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1  $ as vernier stage
XMN2 out mid vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ as vernier stage; PFD clock input about one tap's load
XMP2 out mid vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 $ as vernier stage
XMC0 off0 mid off0 vss sg13_lv_nmos w=0.92u l=0.13u ng=1 $ a quarter step
XMC1 off1 mid off1 vss sg13_lv_nmos w=1.84u l=0.13u ng=1 $ half a step
Xoff0 off0 dither0 vdd vss sg13g2_inv_1
Xoff1 off1 dither1 vdd vss sg13g2_inv_1
Cw_mid mid vss 0.5f $ wire estimate
Cw_out out vss 2f   $ wire estimate
.ends tdc_dither

.subckt tdc ref div64 en hold dither0 dither1 clk_ref2 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 lead vdd vss

* REFERENCE BUFFER AND DIVIDE BY TWO
Xref_in ref_n ref vdd vss sg13g2_inv_1  $ small input load
Xref_buf ref_p ref_n vdd vss sg13g2_inv_2  $ sharp clock edge for the divide-by-two flop
Xtie high vdd vss sg13g2_tiehi
Xhalf ref2 ref2_n ref_p ref2_n high vdd vss sg13g2_dfrbp_1  $ own inverted output fed back
Xref2_out clk_ref2 ref2 vdd vss sg13g2_buf_4  $ logic clock tree input
Cw_ref2 ref2 vss 3f  $ wire estimate

* DIV64 INPUT WITH DITHER
Xdither div64 div_p dither0 dither1 vdd vss tdc_dither

* HOLD
* A transmission gate open while clk_ref2 is low keeps hold's level on held_n's input, so a hold that
* ends at a clk_ref2 rise keeps the PFD cleared until the fall after it. The stored level lasts half
* a cycle at most.
XMhold_pass_n hold_kept ref2_n hold vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ passes the low
XMhold_pass_p hold_kept ref2 hold vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   $ passes the high in full at ss_hot
Xhold_kept held_n hold_kept vdd vss sg13g2_inv_1
Xhold_free free hold held_n vdd vss sg13g2_nor2b_1       $ free = not hold and not held
Cw_hold hold_kept vss 1f $ wire estimate

* PHASE FREQUENCY DETECTOR
Xup up up_n div_p high reset_n vdd vss sg13g2_dfrbp_1  $ div64 first: up leads
Xdown down down_n ref2 high reset_n vdd vss sg13g2_dfrbp_1  $ clk_ref2 first: down leads
Xboth both_n up down vdd vss sg13g2_nand2_1
Xdelay both_d both_n vdd vss sg13g2_dlygate4sd2_1  $ reset delay: outlasts the delayed edges below
Xreset reset_n both_d en free vdd vss sg13g2_and3_1  $ en low or hold holds the detector clear
Cw_up up vss 3f  $ wire estimate
Cw_down down vss 3f  $ wire estimate

* SIGN LATCH
* Cross-coupled NAND gates keep the first of up and down until the reset.
Xwin_up win_up_n up win_down_n vdd vss sg13g2_nand2_1
Xwin_down win_down_n down win_up_n vdd vss sg13g2_nand2_1
Xwin_up_out win_up win_up_n vdd vss sg13g2_inv_1
Xwin_down_out win_down win_down_n vdd vss sg13g2_inv_1

* START AND STOP
* The delayed edges pass only once the sign is known, so start follows the first edge alone and stop
* the second alone; an OR and an AND of both edges would bend the transfer near zero. An edge that
* arrives while the sign latch is still deciding waits for it, and so does the other one, which
* shortens the interval: the delay must outlast the decision for intervals of a few picoseconds,
* and it also puts the first taps after the end of the preset pulse.
Xup_d up_d up vdd vss sg13g2_dlygate4sd2_1                 $ sign decided by then down to a picosecond
Xdown_d down_d down vdd vss sg13g2_dlygate4sd2_1
Xstart_up start_up up_d win_up vdd vss sg13g2_nand2_1
Xstart_down start_down down_d win_down vdd vss sg13g2_nand2_1
Xstart start start_up start_down vdd vss sg13g2_nand2_1
Xstop_up stop_up down_d win_up vdd vss sg13g2_nand2_1
Xstop_down stop_down up_d win_down vdd vss sg13g2_nand2_1
Xstop stop stop_up stop_down vdd vss sg13g2_nand2_1
XMstop_up_load vdd stop_up vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1     $ dummy of the sign cell's input
XMstop_down_load vdd stop_down vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ dummy of the sign cell's input
Xsign start_up start_down preset lead q0 vdd vss tdc_sign

* VERNIER LINES
* Tap k compares START after k + 1 slow stages with STOP after k + 1 fast stages, so the arbiter on
* tap k reads 1 when the interval exceeds k + 1 steps and gives bit k + 1.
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
Xf0 stop f0 vdd vss tdc_stage_fast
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

* PRESET
* The arbiters and the sign cell are precharged at each clk_ref2 rise. The pulse ends before the
* earliest STOP can reach the first tap; a START already on the slow line then wins again as the
* pulse ends, which is the right answer because its STOP is still to come.
Xpre_delay ref2_delay ref2 vdd vss sg13g2_dlygate4sd2_1 $ 200 ps pulse
Xpre_late ref2_late_n ref2_delay vdd vss sg13g2_inv_1
Xpre_pulse preset_pulse_n ref2 ref2_late_n vdd vss sg13g2_nand2_1
Xpre_buf preset preset_pulse_n vdd vss sg13g2_inv_1
Xpre_drv preset_n preset vdd vss sg13g2_inv_2           $ 22 precharge gates, 20 fF with wire
Cw_preset preset_n vss 10f $ wire estimate, 60 um along the arbiters

* ARBITERS
Xa1 s0 f0 preset_n q1 vdd vss tdc_arbiter
Xa2 s1 f1 preset_n q2 vdd vss tdc_arbiter
Xa3 s2 f2 preset_n q3 vdd vss tdc_arbiter
Xa4 s3 f3 preset_n q4 vdd vss tdc_arbiter
Xa5 s4 f4 preset_n q5 vdd vss tdc_arbiter
Xa6 s5 f5 preset_n q6 vdd vss tdc_arbiter
Xa7 s6 f6 preset_n q7 vdd vss tdc_arbiter
Xa8 s7 f7 preset_n q8 vdd vss tdc_arbiter
Xa9 s8 f8 preset_n q9 vdd vss tdc_arbiter
Xa10 s9 f9 preset_n q10 vdd vss tdc_arbiter
Xa11 s10 f10 preset_n q11 vdd vss tdc_arbiter

.ends tdc
