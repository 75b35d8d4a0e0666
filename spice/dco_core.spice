* LC DCO core: complementary pair, switchless PMOS varactor banks
.subckt dco_core lp ln ib c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 en vdd vss

* TAIL MIRROR
* The tail gate hangs on the mirror diode alone: a switch in the line made it a 10 ns node.
XMib ib ib vss vss sg13_lv_nmos w=8u l=0.3u ng=4    ; mirror unit: 100 uA at low Vov
XCfilt ib vss cap_cmim w=15u l=15u    ; 0.34 pF: holds the tail gate against the 2f ripple, 0.9 ns with the diode
XMoff ib en_b vss vss sg13_lv_nmos w=1u l=0.13u    ; tail off at en low, sinks ib_dco
XMtail tail ib vss vss sg13_lv_nmos w=226u l=0.3u ng=113    ; 28.25 units: 2.23 to 2.84 mA at rest over the corners, whole core under 3 mA in oscillation
XMen_n en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u    ; enable inverter
XMen_p en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u    ; enable inverter

* NMOS GATE BIAS
* The NMOS gates are AC-coupled so that the stack needs only Vsg of the PMOS and the saturation
* voltages below it: DC-coupled, Vsg + Vgs alone is 1.32 V at ss, -40 C, where the supply is 1.14 V.
* The tank common mode steps by 50 to 80 mV as the oscillation builds up and the coupling caps
* carry it onto the gates, so the gate common mode must return fast: a follower drives vbn and
* the bias resistors are small.
XMcopy pd ib vss vss sg13_lv_nmos w=0.8u l=0.3u    ; 10 uA copy of the tail reference
XMpd pd pd vdd vdd sg13_lv_pmos w=2u l=0.5u
XMpo vrep pd vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2    ; 20 uA: replica and level shift
XMrep vrep vrep srep vss sg13_lv_nmos w=1.5u l=0.13u    ; pair replica near the pair's current density
XRs srep vss vss rppd w=0.5u l=40u    ; 21 kohm: 0.2 V across the tail at 10 uA
XMlv vshift vshift vrep vdd sg13_lv_pmos w=2u l=0.3u    ; level shift down by one Vsg, matched to XMf1
XMlvs vshift ib vss vss sg13_lv_nmos w=0.8u l=0.3u    ; 10 uA
XRg vshift vgate vss rhigh w=0.5u l=184u    ; 500 kohm: with XCg a 1 us pole keeps the replica's noise off the gates
XCg vgate vss cap_cmim w=36u l=36u    ; 2.0 pF
XMf1 fold vgate vbn vdd sg13_lv_pmos w=2u l=0.3u    ; follower: vbn = vgate + Vsg = vrep
XMfb fold ib vss vss sg13_lv_nmos w=0.8u l=0.3u    ; 10 uA, as XMlvs so that the two shifts cancel
XMf2 vbn fold vss vss sg13_lv_nmos w=2u l=0.3u    ; shunt of the flipped follower, about 130 ohm at vbn
XMfs vbn pd vdd vdd sg13_lv_pmos w=6u l=0.5u ng=3    ; 30 uA: XMf1 and the shunt
XRb1 gn1 vbn vss rppd w=0.5u l=0.95u    ; 0.5 kohm: gate common mode returns in about 0.7 ns, costs 4 % of start-up gain
XRb2 gn2 vbn vss rppd w=0.5u l=0.95u
XCc1 ln gn1 cap_cmim w=26u l=26u    ; 1.0 pF, 0.8 of the tank swing on the gate
XCc2 lp gn2 cap_cmim w=26u l=26u
Cw_gn1 gn1 vss 10f    ; wire and bottom plate estimate
Cw_gn2 gn2 vss 10f    ; wire and bottom plate estimate

* CROSS-COUPLED PAIR
XMn1 lp gn1 tail vss sg13_lv_nmos w=128u l=0.13u ng=64    ; W 128u: start-up gain 2.04 at ss_hot, Q = 10, all bits 0
XMn2 ln gn2 tail vss sg13_lv_nmos w=128u l=0.13u ng=64    ; matched to XMn1
XMp1 lp ln top top sg13_lv_pmos w=128u l=0.13u ng=64    ; W 128u: gain at the hot corners, common mode up at 1.14 V
XMp2 ln lp top top sg13_lv_pmos w=128u l=0.13u ng=64    ; matched to XMp1

* COMMON-MODE LIMIT
* The tank common mode is held at or below about vdd - 0.66 V, so it tracks the supply: the on-state
* varactors see their bit lines at vdd.
XMtop top gtop vdd vdd sg13_lv_pmos w=100u l=0.13u ng=50    ; 50 mV drop when fully on
XCtop top vss cap_cmim w=40u l=40u    ; 2.4 pF: the pair's 2f current returns here
XRs1 lp cms vss rhigh w=0.5u l=4.4u    ; 12 kohm pair: common-mode sense, 1 % of the tank loss
XRs2 ln cms vss rhigh w=0.5u l=4.4u
XRk vdd vref vss rppd w=0.5u l=124u    ; 64 kohm at 10 uA: vdd - 0.64 V
XMk vref ib vss vss sg13_lv_nmos w=0.8u l=0.3u    ; 10 uA copy of the tail reference
XRf vref vtarget vss rhigh w=0.5u l=368u    ; 1 Mohm: a 1 us pole keeps XMk's noise off the tank
XCf vtarget vdd cap_cmim w=25.8u l=25.8u    ; 1.0 pF to vdd, so that the target follows a supply step at once
XMa da cms ot vss sg13_lv_nmos w=16u l=0.3u ng=8    ; wide: low Vgs, so that gtop reaches the header's full-on level at 1.14 V
XMb gtop vtarget ot vss sg13_lv_nmos w=16u l=0.3u ng=8
XMla da da vdd vdd sg13_lv_pmos w=1u l=0.13u    ; short loads: low gain, the loop rings with L 0.3 um and a wide pair
XMlb gtop da vdd vdd sg13_lv_pmos w=1u l=0.13u
XRo gtop da vss rppd w=0.5u l=38u    ; 20 kohm across the amplifier output: damps the loop, 20 to 40 mV of offset
XMot ot ib vss vss sg13_lv_nmos w=4u l=0.3u    ; 50 uA tail, off with the core
XMoff_top gtop en vdd vdd sg13_lv_pmos w=0.3u l=0.13u    ; limit device off at en low

* FILTER RELEASE
* Both filter resistors are shorted from en low until the tail reference has run for about 0.7 us,
* so that the filtered targets start settled: vtarget within 0.4 mV at 1 us after en at tt.
* The reference switch is a PMOS in its own well tied to vref: at 0.56 V neither an NMOS with
* its gate at vdd nor a PMOS with its well at vdd conducts enough to charge XCf in time.
XMhp hold en vdd vdd sg13_lv_pmos w=0.3u l=0.13u    ; hold at vdd while en is low
XMhn hold ib vss vss sg13_lv_nmos w=0.3u l=6u    ; about 0.2 uA once the tail reference runs
XChold hold vss cap_cmim w=22u l=22u    ; 0.73 pF
XMhi_p hold_b hold vdd vdd sg13_lv_pmos w=0.3u l=0.13u    ; hold inverted for the PMOS switch
XMhi_n hold_b hold vss vss sg13_lv_nmos w=0.15u l=0.13u
XMsr vref hold_b vtarget vref sg13_lv_pmos w=0.5u l=0.13u    ; shorts XRf while hold is high, small for little charge
XMsg vshift hold vgate vss sg13_lv_nmos w=0.3u l=0.13u    ; shorts XRg while hold is high

* TANK WIRES
Cw_lp lp vss 50f    ; wire estimate
Cw_ln ln vss 50f    ; wire estimate

* Bit-line drivers and banks below are written by gen_dco_banks.py.
* BIT LINE DRIVERS
XMdbc0_n bc0 c0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; 2 units, equal width per unit
XMdbc0_p bc0 c0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; twice the n width
Cw_bc0 bc0 vss 4f    ; wire estimate
XMdbc1_n bc1 c1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1    ; 4 units, equal width per unit
XMdbc1_p bc1 c1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1    ; twice the n width
Cw_bc1 bc1 vss 5f    ; wire estimate
XMdbc2_n bc2 c2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1    ; 8 units, equal width per unit
XMdbc2_p bc2 c2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2    ; twice the n width
Cw_bc2 bc2 vss 6f    ; wire estimate
XMdbc3_n bc3 c3 vss vss sg13_lv_nmos w=4u l=0.13u ng=2    ; 16 units, equal width per unit
XMdbc3_p bc3 c3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4    ; twice the n width
Cw_bc3 bc3 vss 8f    ; wire estimate
XMdbc4_n bc4 c4 vss vss sg13_lv_nmos w=8u l=0.13u ng=4    ; 32 units, equal width per unit
XMdbc4_p bc4 c4 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8    ; twice the n width
Cw_bc4 bc4 vss 12f    ; wire estimate
XMdbc5_n bc5 c5 vss vss sg13_lv_nmos w=16u l=0.13u ng=8    ; 64 units, equal width per unit
XMdbc5_p bc5 c5 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=16    ; twice the n width
Cw_bc5 bc5 vss 20f    ; wire estimate
XMdbf0_n bf0 f0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    ; 2 units, equal width per unit
XMdbf0_p bf0 f0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1    ; twice the n width
Cw_bf0 bf0 vss 2f    ; wire estimate
XMdbf1_n bf1 f1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1    ; 4 units, equal width per unit
XMdbf1_p bf1 f1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1    ; twice the n width
Cw_bf1 bf1 vss 2f    ; wire estimate
XMdbf2_n bf2 f2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1    ; 8 units, equal width per unit
XMdbf2_p bf2 f2 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2    ; twice the n width
Cw_bf2 bf2 vss 2f    ; wire estimate
XMdbf3_n bf3 f3 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2    ; 16 units, equal width per unit
XMdbf3_p bf3 f3 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=3    ; twice the n width
Cw_bf3 bf3 vss 3f    ; wire estimate
XMdbf4_n bf4 f4 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=3    ; 32 units, equal width per unit
XMdbf4_p bf4 f4 vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=5    ; twice the n width
Cw_bf4 bf4 vss 4f    ; wire estimate
XMdbf5_n bf5 f5 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=5    ; 64 units, equal width per unit
XMdbf5_p bf5 f5 vdd vdd sg13_lv_pmos w=19.2u l=0.13u ng=10    ; twice the n width
Cw_bf5 bf5 vss 5f    ; wire estimate
XMdbf6_n bf6 f6 vss vss sg13_lv_nmos w=19.2u l=0.13u ng=10    ; 128 units, equal width per unit
XMdbf6_p bf6 f6 vdd vdd sg13_lv_pmos w=38.4u l=0.13u ng=20    ; twice the n width
Cw_bf6 bf6 vss 8f    ; wire estimate
XMdbf7_n bf7 f7 vss vss sg13_lv_nmos w=38.4u l=0.13u ng=20    ; 256 units, equal width per unit
XMdbf7_p bf7 f7 vdd vdd sg13_lv_pmos w=76.8u l=0.13u ng=39    ; twice the n width
Cw_bf7 bf7 vss 14f    ; wire estimate

* COARSE BANK
XVbc0_lp_0 bc0 lp bc0 vdd sg13_lv_pmos w=15u l=0.18u ng=15    ; coarse unit: L 0.18 for on/off 2.0 at the tank swing, 12 fF step, 12.8 MHz
XVbc1_lp_0 bc1 lp bc1 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc1_lp_1 bc1 lp bc1 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc2_lp_0 bc2 lp bc2 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc2_lp_1 bc2 lp bc2 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc2_lp_2 bc2 lp bc2 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc2_lp_3 bc2 lp bc2 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc3_lp_0 bc3 lp bc3 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc3_lp_1 bc3 lp bc3 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc3_lp_2 bc3 lp bc3 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc3_lp_3 bc3 lp bc3 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc3_lp_4 bc3 lp bc3 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc3_lp_5 bc3 lp bc3 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc3_lp_6 bc3 lp bc3 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc3_lp_7 bc3 lp bc3 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc4_lp_0 bc4 lp bc4 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc4_lp_1 bc4 lp bc4 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc4_lp_2 bc4 lp bc4 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc4_lp_3 bc4 lp bc4 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc4_lp_4 bc4 lp bc4 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc4_lp_5 bc4 lp bc4 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc4_lp_6 bc4 lp bc4 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc4_lp_7 bc4 lp bc4 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc4_lp_8 bc4 lp bc4 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc4_lp_9 bc4 lp bc4 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc4_lp_10 bc4 lp bc4 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc4_lp_11 bc4 lp bc4 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc4_lp_12 bc4 lp bc4 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc4_lp_13 bc4 lp bc4 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc4_lp_14 bc4 lp bc4 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc4_lp_15 bc4 lp bc4 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_lp_0 bc5 lp bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_lp_1 bc5 lp bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_lp_2 bc5 lp bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_lp_3 bc5 lp bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_lp_4 bc5 lp bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_lp_5 bc5 lp bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_lp_6 bc5 lp bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_lp_7 bc5 lp bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_lp_8 bc5 lp bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_lp_9 bc5 lp bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_lp_10 bc5 lp bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_lp_11 bc5 lp bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_lp_12 bc5 lp bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_lp_13 bc5 lp bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_lp_14 bc5 lp bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_lp_15 bc5 lp bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_lp_16 bc5 lp bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_lp_17 bc5 lp bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_lp_18 bc5 lp bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_lp_19 bc5 lp bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_lp_20 bc5 lp bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_lp_21 bc5 lp bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_lp_22 bc5 lp bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_lp_23 bc5 lp bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_lp_24 bc5 lp bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_lp_25 bc5 lp bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_lp_26 bc5 lp bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_lp_27 bc5 lp bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_lp_28 bc5 lp bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_lp_29 bc5 lp bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_lp_30 bc5 lp bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_lp_31 bc5 lp bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc0_ln_0 bc0 ln bc0 vdd sg13_lv_pmos w=15u l=0.18u ng=15    ; coarse unit: L 0.18 for on/off 2.0 at the tank swing, 12 fF step, 12.8 MHz
XVbc1_ln_0 bc1 ln bc1 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc1_ln_1 bc1 ln bc1 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc2_ln_0 bc2 ln bc2 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc2_ln_1 bc2 ln bc2 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc2_ln_2 bc2 ln bc2 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc2_ln_3 bc2 ln bc2 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc3_ln_0 bc3 ln bc3 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc3_ln_1 bc3 ln bc3 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc3_ln_2 bc3 ln bc3 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc3_ln_3 bc3 ln bc3 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc3_ln_4 bc3 ln bc3 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc3_ln_5 bc3 ln bc3 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc3_ln_6 bc3 ln bc3 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc3_ln_7 bc3 ln bc3 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc4_ln_0 bc4 ln bc4 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc4_ln_1 bc4 ln bc4 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc4_ln_2 bc4 ln bc4 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc4_ln_3 bc4 ln bc4 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc4_ln_4 bc4 ln bc4 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc4_ln_5 bc4 ln bc4 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc4_ln_6 bc4 ln bc4 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc4_ln_7 bc4 ln bc4 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc4_ln_8 bc4 ln bc4 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc4_ln_9 bc4 ln bc4 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc4_ln_10 bc4 ln bc4 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc4_ln_11 bc4 ln bc4 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc4_ln_12 bc4 ln bc4 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc4_ln_13 bc4 ln bc4 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc4_ln_14 bc4 ln bc4 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc4_ln_15 bc4 ln bc4 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_ln_0 bc5 ln bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_ln_1 bc5 ln bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_ln_2 bc5 ln bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_ln_3 bc5 ln bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_ln_4 bc5 ln bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_ln_5 bc5 ln bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_ln_6 bc5 ln bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_ln_7 bc5 ln bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_ln_8 bc5 ln bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_ln_9 bc5 ln bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_ln_10 bc5 ln bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_ln_11 bc5 ln bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_ln_12 bc5 ln bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_ln_13 bc5 ln bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_ln_14 bc5 ln bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_ln_15 bc5 ln bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_ln_16 bc5 ln bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_ln_17 bc5 ln bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_ln_18 bc5 ln bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_ln_19 bc5 ln bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_ln_20 bc5 ln bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_ln_21 bc5 ln bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_ln_22 bc5 ln bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_ln_23 bc5 ln bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_ln_24 bc5 ln bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_ln_25 bc5 ln bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_ln_26 bc5 ln bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_ln_27 bc5 ln bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_ln_28 bc5 ln bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_ln_29 bc5 ln bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_ln_30 bc5 ln bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15
XVbc5_ln_31 bc5 ln bc5 vdd sg13_lv_pmos w=15u l=0.18u ng=15

* FINE BANK
XVbf0_lp_0 bf0 lp bf0 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1    ; fine unit: 0.48 fF large-signal step, 0.53 MHz
XVbf1_lp_0 bf1 lp bf1 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf1_lp_1 bf1 lp bf1 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf2_lp_0 bf2 lp bf2 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf2_lp_1 bf2 lp bf2 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf2_lp_2 bf2 lp bf2 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf2_lp_3 bf2 lp bf2 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf3_lp_0 bf3 lp bf3 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf3_lp_1 bf3 lp bf3 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf3_lp_2 bf3 lp bf3 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf3_lp_3 bf3 lp bf3 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf3_lp_4 bf3 lp bf3 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf3_lp_5 bf3 lp bf3 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf3_lp_6 bf3 lp bf3 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf3_lp_7 bf3 lp bf3 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf4_lp_0 bf4 lp bf4 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf4_lp_1 bf4 lp bf4 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf4_lp_2 bf4 lp bf4 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf4_lp_3 bf4 lp bf4 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf4_lp_4 bf4 lp bf4 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf4_lp_5 bf4 lp bf4 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf4_lp_6 bf4 lp bf4 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf4_lp_7 bf4 lp bf4 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf4_lp_8 bf4 lp bf4 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf4_lp_9 bf4 lp bf4 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf4_lp_10 bf4 lp bf4 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf4_lp_11 bf4 lp bf4 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf4_lp_12 bf4 lp bf4 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf4_lp_13 bf4 lp bf4 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf4_lp_14 bf4 lp bf4 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf4_lp_15 bf4 lp bf4 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_lp_0 bf5 lp bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_lp_1 bf5 lp bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_lp_2 bf5 lp bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_lp_3 bf5 lp bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_lp_4 bf5 lp bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_lp_5 bf5 lp bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_lp_6 bf5 lp bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_lp_7 bf5 lp bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_lp_8 bf5 lp bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_lp_9 bf5 lp bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_lp_10 bf5 lp bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_lp_11 bf5 lp bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_lp_12 bf5 lp bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_lp_13 bf5 lp bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_lp_14 bf5 lp bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_lp_15 bf5 lp bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_lp_16 bf5 lp bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_lp_17 bf5 lp bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_lp_18 bf5 lp bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_lp_19 bf5 lp bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_lp_20 bf5 lp bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_lp_21 bf5 lp bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_lp_22 bf5 lp bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_lp_23 bf5 lp bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_lp_24 bf5 lp bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_lp_25 bf5 lp bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_lp_26 bf5 lp bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_lp_27 bf5 lp bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_lp_28 bf5 lp bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_lp_29 bf5 lp bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_lp_30 bf5 lp bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_lp_31 bf5 lp bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_0 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_1 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_2 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_3 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_4 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_5 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_6 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_7 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_8 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_9 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_10 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_11 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_12 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_13 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_14 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_15 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_16 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_17 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_18 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_19 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_20 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_21 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_22 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_23 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_24 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_25 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_26 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_27 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_28 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_29 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_30 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_31 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_32 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_33 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_34 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_35 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_36 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_37 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_38 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_39 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_40 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_41 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_42 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_43 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_44 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_45 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_46 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_47 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_48 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_49 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_50 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_51 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_52 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_53 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_54 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_55 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_56 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_57 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_58 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_59 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_60 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_61 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_62 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_lp_63 bf6 lp bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_0 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_1 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_2 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_3 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_4 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_5 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_6 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_7 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_8 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_9 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_10 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_11 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_12 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_13 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_14 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_15 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_16 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_17 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_18 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_19 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_20 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_21 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_22 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_23 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_24 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_25 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_26 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_27 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_28 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_29 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_30 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_31 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_32 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_33 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_34 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_35 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_36 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_37 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_38 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_39 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_40 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_41 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_42 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_43 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_44 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_45 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_46 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_47 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_48 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_49 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_50 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_51 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_52 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_53 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_54 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_55 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_56 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_57 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_58 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_59 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_60 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_61 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_62 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_63 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_64 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_65 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_66 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_67 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_68 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_69 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_70 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_71 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_72 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_73 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_74 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_75 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_76 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_77 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_78 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_79 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_80 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_81 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_82 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_83 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_84 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_85 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_86 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_87 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_88 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_89 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_90 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_91 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_92 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_93 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_94 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_95 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_96 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_97 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_98 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_99 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_100 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_101 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_102 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_103 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_104 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_105 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_106 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_107 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_108 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_109 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_110 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_111 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_112 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_113 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_114 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_115 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_116 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_117 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_118 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_119 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_120 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_121 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_122 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_123 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_124 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_125 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_126 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_lp_127 bf7 lp bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf0_ln_0 bf0 ln bf0 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1    ; fine unit: 0.48 fF large-signal step, 0.53 MHz
XVbf1_ln_0 bf1 ln bf1 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf1_ln_1 bf1 ln bf1 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf2_ln_0 bf2 ln bf2 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf2_ln_1 bf2 ln bf2 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf2_ln_2 bf2 ln bf2 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf2_ln_3 bf2 ln bf2 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf3_ln_0 bf3 ln bf3 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf3_ln_1 bf3 ln bf3 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf3_ln_2 bf3 ln bf3 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf3_ln_3 bf3 ln bf3 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf3_ln_4 bf3 ln bf3 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf3_ln_5 bf3 ln bf3 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf3_ln_6 bf3 ln bf3 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf3_ln_7 bf3 ln bf3 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf4_ln_0 bf4 ln bf4 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf4_ln_1 bf4 ln bf4 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf4_ln_2 bf4 ln bf4 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf4_ln_3 bf4 ln bf4 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf4_ln_4 bf4 ln bf4 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf4_ln_5 bf4 ln bf4 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf4_ln_6 bf4 ln bf4 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf4_ln_7 bf4 ln bf4 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf4_ln_8 bf4 ln bf4 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf4_ln_9 bf4 ln bf4 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf4_ln_10 bf4 ln bf4 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf4_ln_11 bf4 ln bf4 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf4_ln_12 bf4 ln bf4 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf4_ln_13 bf4 ln bf4 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf4_ln_14 bf4 ln bf4 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf4_ln_15 bf4 ln bf4 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_ln_0 bf5 ln bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_ln_1 bf5 ln bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_ln_2 bf5 ln bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_ln_3 bf5 ln bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_ln_4 bf5 ln bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_ln_5 bf5 ln bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_ln_6 bf5 ln bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_ln_7 bf5 ln bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_ln_8 bf5 ln bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_ln_9 bf5 ln bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_ln_10 bf5 ln bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_ln_11 bf5 ln bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_ln_12 bf5 ln bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_ln_13 bf5 ln bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_ln_14 bf5 ln bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_ln_15 bf5 ln bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_ln_16 bf5 ln bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_ln_17 bf5 ln bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_ln_18 bf5 ln bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_ln_19 bf5 ln bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_ln_20 bf5 ln bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_ln_21 bf5 ln bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_ln_22 bf5 ln bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_ln_23 bf5 ln bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_ln_24 bf5 ln bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_ln_25 bf5 ln bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_ln_26 bf5 ln bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_ln_27 bf5 ln bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_ln_28 bf5 ln bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_ln_29 bf5 ln bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_ln_30 bf5 ln bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf5_ln_31 bf5 ln bf5 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_0 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_1 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_2 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_3 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_4 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_5 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_6 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_7 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_8 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_9 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_10 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_11 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_12 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_13 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_14 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_15 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_16 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_17 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_18 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_19 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_20 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_21 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_22 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_23 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_24 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_25 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_26 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_27 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_28 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_29 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_30 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_31 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_32 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_33 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_34 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_35 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_36 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_37 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_38 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_39 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_40 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_41 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_42 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_43 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_44 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_45 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_46 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_47 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_48 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_49 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_50 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_51 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_52 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_53 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_54 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_55 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_56 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_57 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_58 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_59 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_60 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_61 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_62 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf6_ln_63 bf6 ln bf6 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_0 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_1 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_2 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_3 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_4 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_5 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_6 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_7 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_8 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_9 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_10 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_11 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_12 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_13 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_14 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_15 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_16 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_17 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_18 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_19 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_20 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_21 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_22 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_23 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_24 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_25 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_26 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_27 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_28 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_29 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_30 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_31 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_32 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_33 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_34 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_35 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_36 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_37 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_38 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_39 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_40 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_41 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_42 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_43 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_44 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_45 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_46 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_47 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_48 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_49 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_50 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_51 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_52 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_53 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_54 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_55 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_56 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_57 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_58 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_59 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_60 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_61 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_62 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_63 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_64 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_65 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_66 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_67 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_68 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_69 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_70 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_71 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_72 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_73 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_74 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_75 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_76 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_77 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_78 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_79 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_80 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_81 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_82 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_83 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_84 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_85 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_86 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_87 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_88 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_89 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_90 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_91 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_92 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_93 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_94 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_95 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_96 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_97 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_98 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_99 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_100 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_101 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_102 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_103 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_104 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_105 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_106 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_107 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_108 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_109 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_110 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_111 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_112 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_113 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_114 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_115 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_116 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_117 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_118 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_119 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_120 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_121 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_122 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_123 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_124 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_125 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_126 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1
XVbf7_ln_127 bf7 ln bf7 vdd sg13_lv_pmos w=0.75u l=0.15u ng=1

* END OF GENERATED BANKS
.ends
