* TSPC REGISTER
* Rising-edge TSPC flip-flop with an inverted output: q takes the complement of d at each clock rise,
* so a stage with d tied to q divides by two. x and y are brought out for the restart preset.
* rst holds q low; with the clock also low every node is then driven.
.subckt divider_tspc clk d q x y rst vdd vss wn=0.5u wp=0.75u
XP1 n1 d vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XP2 x clk n1 vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XN1 x d vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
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

.subckt divider inp inn ib en restart div32 div64 vdd vss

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
* Both latches are symmetric, so their balanced state solves the netlist and a noiseless transient
* from the operating point stays there. Benches kick mn against mp at the start; mismatch does it
* on silicon.
XRm1 vdd mp vss rppd w=0.5u l=2.6u  ; 1.46 k: 0.45 V swing at 400 uA
XRm2 vdd mn vss rppd w=0.5u l=2.6u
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
XP1 ob1 o vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1  ; small: o swings 0.15 V to vdd - 0.15 V
XN1 ob1 o vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XP2 ob2 ob1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2  ; taper 2.7, drives c and cf
XN2 ob2 ob1 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
Cw_o o 0 1f  ; wire estimate

* CHAIN CLOCK GATE
* c is a NAND of ob2 and gateb, so a restart holds the chain's clock high. gateb changes shortly
* after a cf rise, while c is high anyway; a late change only shortens c's next low phase.
XP3 c ob2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2  ; drives four clock gates of the first stage
XP3h c gateb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  ; only holds c high
XN3 c ob2 nc3 vss sg13_lv_nmos w=3u l=0.13u ng=2  ; series pair
XN3h nc3 gateb vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XPcf cf ob2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2  ; free-running copy of c for the restart register
XNcf cf ob2 vss vss sg13_lv_nmos w=1.4u l=0.13u ng=2
Cw_c c 0 2f  ; wire estimate
Cw_cf cf 0 2f  ; wire estimate

* TSPC CHAIN
* Each stage is clocked by the previous q, so the chain counts down: q5 rises when the count
* passes from 0 to 31.
Xt1 c q1 q1 x1 y1 enb vdd vss divider_tspc wn=0.8u wp=1.2u  ; 2.9 GHz clock at ss_hot
Xt2 q1 q2 q2 x2 y2 enb vdd vss divider_tspc wn=0.6u wp=0.9u  ; 1.45 GHz
Xt3 q2 q3 q3 x3 y3 enb vdd vss divider_tspc wn=0.5u wp=0.75u  ; 725 MHz and below, near minimum
Xt4 q3 q4 q4 x4 y4 enb vdd vss divider_tspc wn=0.5u wp=0.75u
Xt5 q4 q5 q5 x5 y5 enb vdd vss divider_tspc wn=0.5u wp=0.75u

* RESTART REGISTER
* restart arrives at any phase of the tank. r1 samples it on cf, r2 completes the synchroniser and
* r3, r4 delay it by whole CML cycles, so hold_d is high from the second cf rise that saw restart
* high to the fourth, whatever restart does next. r1 feeds r2 alone, since a marginal r1 read two
* ways would set the start and the end of the one-shot a cycle apart. hold_d presets the chain at
* once; rg registers it into gateb, which holds c high from the next cf rise and lets it go one
* CML cycle after the preset has let go.
Xr1 cf restart rs1b xr1 yr1 vss vdd vss divider_tspc wn=0.4u wp=0.6u  ; samples restart
Xr2 cf rs1b rs2 xr2 yr2 enb vdd vss divider_tspc wn=0.3u wp=0.45u
Xr3 cf rs2 rs3b xr3 yr3 vss vdd vss divider_tspc wn=0.3u wp=0.45u
Xr4 cf rs3b rs4 xr4 yr4 enb vdd vss divider_tspc wn=0.5u wp=0.75u  ; rs4 and the NOR settle in half a cycle at ss_hot
XPi2 rs2b rs2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XNi2 rs2b rs2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XPn1 nn rs2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; hold_d = r2 and not r4
XPn2 hold_d rs4 nn vdd sg13_lv_pmos w=1u l=0.13u ng=1
XNn1 hold_d rs2b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XNn2 hold_d rs4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
Xrg cf hold_d gateb xrg yrg vss vdd vss divider_tspc wn=0.6u wp=0.9u  ; 3.5 um of gates, fast release
XPp presetb hold_d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XNp presetb hold_d vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XPpi preset presetb vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1
XNpi preset presetb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XPr1 rs1b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; no restart left stored while en is low
XPrg gateb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; c low while en is low
Cw_rs restart 0 2f  ; wire estimate
Cw_gateb gateb 0 2f  ; wire estimate
Cw_preset preset 0 2f  ; wire estimate
Cw_presetb presetb 0 2f  ; wire estimate

* RESTART PRESET
* While preset is high the chain is held at count 8 (q5 to q1 = 01000), each stage by the devices
* that agree with its clock's level once c is held high, so no device fights another then. The
* chain takes nine c rises from the release to its next q5 rise, 13 to 14 CML cycles and the
* chain's delay after restart's rise (5.8 to 6.5 ns at 5 GHz), so the rise one div64 period later
* falls near the clk_ref2 rise that follows restart's fall, 19.2 ns after restart's rise.
XNs1 x1 preset vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1  ; q1 low under a high clock
XPs1 y1 presetb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XNs2 q2 preset vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1  ; q2 low under a low clock
XNs3 q3 preset vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1  ; q3 low under a low clock
XPs4 q4 presetb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; q4 high under a low clock
XNs5 x5 preset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; q5 low under a high clock
XPs5 y5 presetb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* OUTPUT BUFFERS
Xb32a o32 q4 vdd vss sg13g2_inv_1  ; 2 fF on the dynamic q4
Xb32b div32 o32 vdd vss sg13g2_inv_2  ; 10 fF wire and a flop clock: 40 ps edges
Xb64a o64 q5 vdd vss sg13g2_inv_1
Xb64b div64 o64 vdd vss sg13g2_inv_2
.ends divider
