* TSPC DIVIDE-BY-TWO
* Rising-edge TSPC flip-flop whose output feeds its own input, so q toggles on every clock rise.
* rst holds q low; with the clock also low every node is then driven.
.subckt divider_tspc clk q rst vdd vss wn=0.5u wp=0.75u
XP1 n1 q vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XP2 x clk n1 vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XN1 x q vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XP3 y clk vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XN2 y x n2 vss sg13_lv_nmos w={wn} l=0.13u ng=1
XN3 n2 clk vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XP4 q y vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XN4 q clk n3 vss sg13_lv_nmos w={wn} l=0.13u ng=1
XN5 n3 y vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XN6 q rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; reset only, least drain load
Cw_x x 0 0.5f  ; wire estimate
Cw_y y 0 0.5f  ; wire estimate
Cw_q q 0 1f  ; wire estimate
.ends divider_tspc

.subckt divider inp inn ib en div32 div64 vdd vss

* ENABLE
Xinv_en enb en vdd vss sg13g2_inv_1

* TAIL BIAS
* After en rises, the 50 uA input recharges about 0.4 pF of tail gates, so the first correct
* count starts about 4 ns later.
XMd ib ib vss vss sg13_lv_nmos w=4u l=0.5u ng=4  ; diode, 12.5 uA/um keeps tail Vdsat low at ss_hot
XMpass_n ib en nbias vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; bias line switch, no DC current
XMpass_p ib enb nbias vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMoff nbias enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; tails off with en low
XCnb nbias vss cap_cmim w=5u l=5u  ; 38 fF against tail kickback

* CLOCK GATE BIAS
* The tank's 0.6 V common mode leaves no room for a clock pair above a tail, so the tank is AC
* coupled and the clock gates sit at 0.91 vdd. With a 1.2 V tank swing at ff_cold they peak at
* 1.56 V, but the channel is on then and gate-source stays below 1.28 V.
XRbt vdd vb vss rhigh w=0.5u l=1.6u  ; 5.5 k
XRbb vb vbl vss rhigh w=0.5u l=17u  ; 55 k: vb 0.91 vdd at 20 uA
XMbs vbl en vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; no divider current with en low
XCvb vb vss cap_cmim w=5u l=5u  ; 38 fF decoupling
XCcp inp gp cap_cmim w=4u l=4u  ; 24 fF: 0.7 of the tank swing on the gates, 10 fF seen by the tank
XCcn inn gn cap_cmim w=4u l=4u
XRgp gp vb vss rhigh w=0.5u l=12u  ; 39 k: high-pass corner 120 MHz
XRgn gn vb vss rhigh w=0.5u l=12u
Cw_inp inp 0 3f  ; wire estimate, tank to divider
Cw_inn inn 0 3f  ; wire estimate
Cw_gp gp 0 2f  ; wire estimate with MIM bottom plate
Cw_gn gn 0 2f  ; wire estimate with MIM bottom plate

* MASTER LATCH
* Two identical latches rest at their metastable point in simulation and never leave it, so one
* master load is 4 % high. Mismatch does the same on silicon.
XRm1 vdd mp vss rppd w=0.5u l=2.7u  ; 1.51 k, symmetry breaker
XRm2 vdd mn vss rppd w=0.5u l=2.6u  ; 1.46 k: 0.45 V swing at 400 uA
XM1 mn sn ta vss sg13_lv_nmos w=6u l=0.13u ng=4  ; track pair, 33 uA/um for gm*R near 2
XM2 mp sp ta vss sg13_lv_nmos w=6u l=0.13u ng=4
XM3 mn mp la vss sg13_lv_nmos w=8u l=0.13u ng=4  ; latch pair, 25 uA/um: regenerates at ff_hot
XM4 mp mn la vss sg13_lv_nmos w=8u l=0.13u ng=4
XM5 ta gp tm vss sg13_lv_nmos w=2u l=0.13u ng=2  ; clock pair, a switch at 0.29 V gate swing
XM6 la gn tm vss sg13_lv_nmos w=2u l=0.13u ng=2
XM7 tm nbias vss vss sg13_lv_nmos w=32u l=0.5u ng=32  ; tail, 8x diode: 400 uA
Cw_mp mp 0 2f  ; wire estimate
Cw_mn mn 0 2f  ; wire estimate

* SLAVE LATCH
XRs1 vdd sp vss rppd w=0.5u l=2.6u  ; 1.46 k
XRs2 vdd sn vss rppd w=0.5u l=2.6u
XM8 sn mp tb vss sg13_lv_nmos w=6u l=0.13u ng=4  ; track pair
XM9 sp mn tb vss sg13_lv_nmos w=6u l=0.13u ng=4
XM10 sn sp lb vss sg13_lv_nmos w=8u l=0.13u ng=4  ; latch pair
XM11 sp sn lb vss sg13_lv_nmos w=8u l=0.13u ng=4
XM12 tb gn ts vss sg13_lv_nmos w=2u l=0.13u ng=2  ; clock pair
XM13 lb gp ts vss sg13_lv_nmos w=2u l=0.13u ng=2
XM14 ts nbias vss vss sg13_lv_nmos w=32u l=0.5u ng=32  ; tail, 400 uA
Cw_sp sp 0 2f  ; wire estimate
Cw_sn sn 0 2f  ; wire estimate

* CML TO CMOS
XNca o1 sp nc vss sg13_lv_nmos w=2u l=0.13u ng=2  ; input pair, steers fully on 0.25 V
XNcb o sn nc vss sg13_lv_nmos w=2u l=0.13u ng=2
XPca o1 o1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2  ; mirror load
XPcb o o1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XNct nc nbias vss vss sg13_lv_nmos w=16u l=0.5u ng=16  ; tail, 4x diode: 200 uA slews o at 2.9 GHz
XPco o en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; o high with en low
XP1 y1 o vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1  ; small: o swings 0.15 V to vdd - 0.15 V
XN1 y1 o vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XP2 y2 y1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1  ; taper 1.7
XN2 y2 y1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XP3 c y2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2  ; drives four clock gates of the first stage
XN3 c y2 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
Cw_o o 0 1f  ; wire estimate
Cw_c c 0 2f  ; wire estimate

* TSPC CHAIN
Xt1 c q1 enb vdd vss divider_tspc wn=0.8u wp=1.2u  ; 2.9 GHz clock at ss_hot
Xt2 q1 q2 enb vdd vss divider_tspc wn=0.6u wp=0.9u  ; 1.45 GHz
Xt3 q2 q3 enb vdd vss divider_tspc wn=0.5u wp=0.75u  ; 725 MHz and below, near minimum
Xt4 q3 q4 enb vdd vss divider_tspc wn=0.5u wp=0.75u
Xt5 q4 q5 enb vdd vss divider_tspc wn=0.5u wp=0.75u

* OUTPUT BUFFERS
Xb32a o32 q4 vdd vss sg13g2_inv_1  ; 2 fF on the dynamic q4
Xb32b div32 o32 vdd vss sg13g2_inv_2  ; 10 fF wire and a flop clock: 40 ps edges
Xb64a o64 q5 vdd vss sg13g2_inv_1
Xb64b div64 o64 vdd vss sg13g2_inv_2
.ends divider
