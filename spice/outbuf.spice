* Output buffer: two CML stages, AC-coupled self-biased inverters with duty loops, CMOS drivers
.subckt outbuf inp inn ib en clk_p clk_n vdd vss

* ENABLE INVERTER
XMen_p enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  ; about 5 fF of switch gates
XMen_n enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* TAIL REGULATION
* ib spreads from 32 uA at ss -40 C to 85 uA at ff 125 C, so the tails are not mirrored from it. A tenth
* scale replica of the first stage at its balance point sets the tail gate line nb, so that the first
* stage carries about 0.8 mA at every corner. ib only biases the amplifier that closes this loop.
XMd ib ib vss vss sg13_lv_nmos w=4u l=0.25u ng=2  ; unit diode, 50 uA
XMa_t amp_tail ib amp_switch vss sg13_lv_nmos w=2u l=0.25u ng=1  ; half a unit: 16 to 43 uA
XMa_sw amp_switch en vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMa_x amp_mirror replica amp_tail vss sg13_lv_nmos w=2u l=0.5u ng=1
XMa_q nb vref amp_tail vss sg13_lv_nmos w=2u l=0.5u ng=1  ; nb rises while the replica drop is short of 0.4 vdd
XMa_ld amp_mirror amp_mirror amp_supply vdd sg13_lv_pmos w=4u l=0.5u ng=1
XMa_lo nb amp_mirror amp_supply vdd sg13_lv_pmos w=4u l=0.5u ng=1
XMa_ps amp_supply enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1  ; both switches open when off, because the inputs then sit at vdd and would pass current into nb
XMr_t replica_tail nb vss vss sg13_lv_nmos w=8u l=0.25u ng=4  ; 2 units: a tenth of the first tail
XMr_p replica vb replica_tail vss sg13_lv_nmos w=0.8u l=0.13u ng=1  ; a tenth of the first pair, gate at its bias
XRr replica vdd vss rppd w=1u l=25.7u  ; 11.4 first-stage loads: 0.4 vdd here is 0.35 vdd of swing, and the amplifier's inputs sit near 0.6 vdd
XCnb nb vss cap_cmim w=5u l=5u  ; 38 fF against kickback from the tails
XMoff_nb nb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; tail gates to vss when off
XMt tail nb vss vss sg13_lv_nmos w=80u l=0.25u ng=40  ; 20 units: 0.8 mA

* INPUT COUPLING
* The tank's 0.6 V common mode leaves the tail no headroom at ss_hot, so the pair gates are biased apart.
XCi_p inp gp cap_cmim w=6.3u l=6.3u  ; 60 fF in series with the gate: 12 fF on the tank
XCi_n inn gn cap_cmim w=6.3u l=6.3u
XRi_p gp vb vss rhigh w=0.5u l=31u  ; 100 kohm: 26 MHz high-pass
XRi_n gn vb vss rhigh w=0.5u l=31u
XRv_t vdd vb vss rhigh w=0.5u l=20u  ; gates at 0.78 vdd, 4 uA: headroom for the pair at ss -40 C
XRv_m vb vref vss rhigh w=0.5u l=16.4u  ; regulation reference at 0.6 vdd
XRv_b vref vbb vss rhigh w=0.5u l=54.6u
XMv_sw vbb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; no current when off

* FIRST CML STAGE
XMip cn gp tail vss sg13_lv_nmos w=4u l=0.13u ng=2  ; switches 0.8 mA at 0.6 V peak differential
XMin cp gn tail vss sg13_lv_nmos w=4u l=0.13u ng=2
XRp cp vdd vss rppd w=1u l=2.0u  ; 600 ohm: common mode high enough for the second pair
XRn cn vdd vss rppd w=1u l=2.0u

* SECOND CML STAGE
XMt2 tail2 nb vss vss sg13_lv_nmos w=128u l=0.25u ng=64  ; 32 units in triode: 1.4 mA at tt and ff, 1.8 at ss_hot, 2.4 at ss -40 C
XMq_p qn cp tail2 vss sg13_lv_nmos w=16u l=0.13u ng=8  ; wide for a low Vgs at ss -40 C
XMq_n qp cn tail2 vss sg13_lv_nmos w=16u l=0.13u ng=8
XRq_p qn vdd vss rppd w=1u l=1.7u  ; 550 ohm: 20 ps with the next stage's load
XRq_n qp vdd vss rppd w=1u l=1.7u

* AC-COUPLED SELF-BIASED INVERTERS
XCp qn ap cap_cmim w=8.2u l=8.2u  ; 100 fF: little division against the inverter input
XCn qp an cap_cmim w=8.2u l=8.2u
XM1p_p p1 ap vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3  ; 3 units of N 1u P 2u, fanout 1 for gain at ss_hot
XM1p_n p1 ap vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XM1n_p n1 an vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
XM1n_n n1 an vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMf1p_n ap en p1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; feedback gate: input held at the trip point
XMf1p_p ap enb p1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMf1n_n an en n1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMf1n_p an enb n1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1

XC2p p1 a2p cap_cmim w=10u l=10u  ; 150 fF
XC2n n1 a2n cap_cmim w=10u l=10u
XM2p_p p2 a2p vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3  ; 3 units, fanout 1
XM2p_n p2 a2p vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XM2n_p n2 a2n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
XM2n_n n2 a2n vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMf2p_n a2p en p2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMf2p_p a2p enb p2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMf2n_n a2n en n2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMf2n_p a2n enb n2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1

XC3p p2 a3p cap_cmim w=10u l=10u  ; 150 fF
XC3n n2 a3n cap_cmim w=10u l=10u
XM3p_p p3 a3p vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3  ; 3 units, fanout 1.7
XM3p_n p3 a3p vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XM3n_p n3 a3n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
XM3n_n n3 a3n vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMf3p_n a3p en p3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMf3p_p a3p enb p3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMf3n_n a3n en n3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMf3n_p a3n enb n3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1

* DEFINED STATE WHEN OFF
XMh1p ap en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; P inputs high, N inputs low: no crowbar current, clk_p low
XMh1n an enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMd1p ap vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; dummy: same load on both sides
XMd1n an vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMh2p a2p en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMh2n a2n enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMd2p a2p vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMd2n a2n vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMh3p a3p en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMh3n a3n enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMd3p a3p vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMd3n a3n vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* PREDRIVERS
XM4p_p p4 p3 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5  ; 5 units, fanout 2
XM4p_n p4 p3 vss vss sg13_lv_nmos w=5u l=0.13u ng=3
XM4n_p n4 n3 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5
XM4n_n n4 n3 vss vss sg13_lv_nmos w=5u l=0.13u ng=3

* DRIVERS
XM5p_p clk_p p4 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10  ; 10 units: fanout 2 into 70 fF
XM5p_n clk_p p4 vss vss sg13_lv_nmos w=10u l=0.13u ng=5
XM5n_p clk_n n4 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10
XM5n_n clk_n n4 vss vss sg13_lv_nmos w=10u l=0.13u ng=5

* DUTY LOOPS
* Each output is low-passed and compared with vdd/2. The integrator drives two long devices that pull a small
* current into the last self-biased input, which moves its operating point. Settles in about 200 ns.
XRlp_p clk_p fp vss rhigh w=0.5u l=31u  ; 100 kohm with 50 fF: 32 MHz, 6 mV ripple
XClp_p fp vss cap_cmim w=5.8u l=5.8u
XRlp_n clk_n fn vss rhigh w=0.5u l=31u
XClp_n fn vss cap_cmim w=5.8u l=5.8u

XRref_t vdd ref vss rhigh w=0.5u l=62u  ; 200 kohm pair: vdd/2, 3 uA
XRref_b ref rb vss rhigh w=0.5u l=62u
XMref_sw rb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; no current when off

XMtp otp nb vss vss sg13_lv_nmos w=1.6u l=1u ng=1  ; 5 uA tail
XMap_d dp ref otp vss sg13_lv_nmos w=2u l=0.5u ng=1  ; weak inversion at vdd/2
XMap_o bp fp otp vss sg13_lv_nmos w=2u l=0.5u ng=1  ; bp falls when clk_p is high too long
XMlp_d dp dp vdd vdd sg13_lv_pmos w=1u l=1u ng=1
XMlp_o bp dp vdd vdd sg13_lv_pmos w=1u l=1u ng=1
XCint_p zp vss cap_cmim w=26u l=26u  ; 1 pF integrator
XRz_p bp zp vss rhigh w=0.5u l=10u  ; 33 kohm: zero at 5 MHz damps the loop
XMtrim_pn a3p bp vss vss sg13_lv_nmos w=0.15u l=2u ng=1  ; trim current of a few uA, 2.5 fF on a3p
XMtrim_pp a3p bp vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1

XMtn otn nb vss vss sg13_lv_nmos w=1.6u l=1u ng=1
XMan_d dn ref otn vss sg13_lv_nmos w=2u l=0.5u ng=1
XMan_o bn fn otn vss sg13_lv_nmos w=2u l=0.5u ng=1
XMln_d dn dn vdd vdd sg13_lv_pmos w=1u l=1u ng=1
XMln_o bn dn vdd vdd sg13_lv_pmos w=1u l=1u ng=1
XCint_n zn vss cap_cmim w=26u l=26u
XRz_n bn zn vss rhigh w=0.5u l=10u
XMtrim_nn a3n bn vss vss sg13_lv_nmos w=0.15u l=2u ng=1
XMtrim_np a3n bn vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1

XMoff_bp bp enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; trim devices carry no current when off
XMoff_bn bn en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* WIRES
Cw_inp inp vss 3f  ; wire estimate, tap on the tank line
Cw_inn inn vss 3f  ; wire estimate, tap on the tank line
Cw_gp gp vss 2f  ; wire estimate
Cw_gn gn vss 2f  ; wire estimate
Cw_cp cp vss 3f  ; wire estimate
Cw_cn cn vss 3f  ; wire estimate
Cw_qp qp vss 5f  ; wire estimate
Cw_qn qn vss 5f  ; wire estimate
Cw_ap ap vss 2f  ; wire estimate
Cw_an an vss 2f  ; wire estimate
Cw_a3p a3p vss 2f  ; wire estimate
Cw_a3n a3n vss 2f  ; wire estimate
Cw_p4 p4 vss 3f  ; wire estimate
Cw_n4 n4 vss 3f  ; wire estimate
.ends outbuf
