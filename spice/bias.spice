* Bias: beta-multiplier and threshold-referenced current references with start-up, PMOS mirror outputs
.subckt bias en ib_dco ib_div ib_buf vdd vss

* ENABLE INVERTER
XMen_p enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; minimum: drives one switch gate
XMen_n enb en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; minimum

* BETA MULTIPLIER 25 UA
* This current rises with temperature and with fast corners: alone it spreads 64 to 170 uA at the DCO output.
XMp1 pg pg vdd vdd sg13_lv_pmos w=8u l=1u ng=1  ; unit mirror, W/L 8/1: |Vgs| 0.63 V at tt, 0.69 V at ss_hot
XMp2 ng pg vdd vdd sg13_lv_pmos w=8u l=1u ng=1  ; unit mirror, equal branch currents
XMn1 pg ng ns vss sg13_lv_nmos w=8u l=1u ng=4  ; K = 4 units: the Vgs difference across R sets Iref
XMn2 ng ng vss vss sg13_lv_nmos w=2u l=1u ng=1  ; unit, L 1 um for low drain sensitivity
XR1 ns vss vss rppd w=0.5u l=10u  ; about 5.4 kohm: 25 uA at tt

XMs_sense x pg vdd vdd sg13_lv_pmos w=2u l=1u ng=1  ; copies Iref/4 into x once running
XMs_load x en vss vss sg13_lv_nmos w=0.15u l=20u ng=1  ; weak sink near 1 uA: x near vdd when running
XMs_kick ng x vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1  ; injects a few uA into ng while x is low

* THRESHOLD REFERENCE 11 UA
* Vgs of XMv1 across XRv: this current falls with temperature and is larger at slow corners, the
* opposite of the beta multiplier, so the DCO output takes half of each.
XMvp1 va va vdd vdd sg13_lv_pmos w=4u l=1u ng=1  ; unit mirror
XMvp2 vb va vdd vdd sg13_lv_pmos w=4u l=1u ng=1  ; unit mirror
XMv1 vb vr vss vss sg13_lv_nmos w=16u l=1u ng=2  ; wide: Vgs near threshold at 11 uA
XMv2 va vb vr vss sg13_lv_nmos w=4u l=0.5u ng=2  ; closes the loop, source on XRv
XRv vr vss vss rppd w=0.5u l=40u  ; 21 kohm: 11 uA at tt

XMvs_sense xv va vdd vdd sg13_lv_pmos w=1u l=1u ng=1  ; copies the reference into xv once running
XMvs_load xv en vss vss sg13_lv_nmos w=0.15u l=20u ng=1  ; weak sink: xv near vdd when running
XMvs_kick vb xv vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1  ; lifts vb while xv is low

* DISABLE
XMoff_pg pg en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; mirror gates to vdd: every output off
XMoff_x x en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; holds the kick device off
XMoff_ng ng enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; NMOS gates to vss
XMoff_va va en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMoff_xv xv en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMoff_vb vb enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* OUTPUTS
XMo_dco ib_dco pg vdd vdd sg13_lv_pmos w=15.5u l=1u ng=2  ; 1.94 units of the beta multiplier: 48 uA
XMo_dcov ib_dco va vdd vdd sg13_lv_pmos w=18.6u l=1u ng=4  ; 4.65 units of the threshold reference: 58 uA, weighted to the slow hot corner
XMo_div ib_div pg vdd vdd sg13_lv_pmos w=16u l=1u ng=2  ; 2 units: 50 uA
XMo_buf ib_buf pg vdd vdd sg13_lv_pmos w=16u l=1u ng=2  ; 2 units: 50 uA

* WIRES
Cw_pg pg vss 15f  ; wire estimate, mirror gate line 60 um
Cw_ng ng vss 5f  ; wire estimate
Cw_va va vss 10f  ; wire estimate
Cw_dco ib_dco vss 40f  ; wire estimate, 200 um route to the DCO
Cw_div ib_div vss 40f  ; wire estimate, 200 um route to the divider
Cw_buf ib_buf vss 40f  ; wire estimate, 200 um route to the output buffer
.ends bias
