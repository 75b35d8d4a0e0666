* Output buffer: CML stage, AC-coupled self-biased inverters, complementary CMOS drivers
.subckt outbuf inp inn ib en clk_p clk_n vdd vss

* ENABLE INVERTER
XMen_p enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  ; drives four switch gates
XMen_n enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* TAIL MIRROR
XMsw ib en nb vss sg13_lv_nmos w=2u l=0.13u ng=1  ; series switch: ib floats to vdd when off, 10 mV drop at 50 uA
XMd nb nb vss vss sg13_lv_nmos w=2u l=0.25u ng=1  ; unit diode, 50 uA
XMoff_nb nb enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; tail gate to vss when off
XMt tail nb vss vss sg13_lv_nmos w=40u l=0.25u ng=20  ; 20 units: 1.0 mA

* CML STAGE
XMip cn inp tail vss sg13_lv_nmos w=6u l=0.13u ng=3  ; switches 1 mA at 0.8 V peak differential within 15 fF
XMin cp inn tail vss sg13_lv_nmos w=6u l=0.13u ng=3
XRp cp vdd vss rppd w=1u l=2.8u  ; 800 ohm: 0.8 V single-ended swing
XRn cn vdd vss rppd w=1u l=2.8u

* AC COUPLING
XCp cn ap cap_cmim w=6.3u l=6.3u  ; 60 fF, 6 times the inverter input
XCn cp an cap_cmim w=6.3u l=6.3u

* SELF-BIASED INVERTERS
XM1p_p p1 ap vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  ; 2 units of N 1u P 2u, P/N 2 for a trip point near vdd/2
XM1p_n p1 ap vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM1n_p n1 an vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XM1n_n n1 an vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMfp_n ap en p1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; feedback gate: holds ap at the trip point
XMfp_p ap enb p1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMfn_n an en n1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMfn_p an enb n1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1

* DEFINED STATE WHEN OFF
XMhp ap en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; ap high: clk_p low
XMhn an enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; an low: clk_n high
XMdp ap vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; dummy: same load on both sides
XMdn an vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* TAPER
XM2p_p p2 p1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3  ; 3 units, fanout 1.5
XM2p_n p2 p1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XM2n_p n2 n1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
XM2n_n n2 n1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XM3p_p p3 p2 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5  ; 5 units, fanout 1.7
XM3p_n p3 p2 vss vss sg13_lv_nmos w=5u l=0.13u ng=3
XM3n_p n3 n2 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5
XM3n_n n3 n2 vss vss sg13_lv_nmos w=5u l=0.13u ng=3
XM4p_p p4 p3 vdd vdd sg13_lv_pmos w=18u l=0.13u ng=9  ; 9 units, fanout 1.8
XM4p_n p4 p3 vss vss sg13_lv_nmos w=9u l=0.13u ng=5
XM4n_p n4 n3 vdd vdd sg13_lv_pmos w=18u l=0.13u ng=9
XM4n_n n4 n3 vss vss sg13_lv_nmos w=9u l=0.13u ng=5

* DRIVERS
XM5p_p clk_p p4 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=16  ; 16 units: fanout 1.8, edges near 30 ps into 70 fF
XM5p_n clk_p p4 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
XM5n_p clk_n n4 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=16
XM5n_n clk_n n4 vss vss sg13_lv_nmos w=16u l=0.13u ng=8

* WIRES
Cw_cp cp vss 5f  ; wire estimate
Cw_cn cn vss 5f  ; wire estimate
Cw_ap ap vss 2f  ; wire estimate
Cw_an an vss 2f  ; wire estimate
Cw_p4 p4 vss 3f  ; wire estimate
Cw_n4 n4 vss 3f  ; wire estimate
Cw_inp inp vss 3f  ; wire estimate, tap on the tank line
Cw_inn inn vss 3f  ; wire estimate, tap on the tank line
.ends outbuf
