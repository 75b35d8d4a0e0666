bias bench: mirror outputs into diode loads, headroom, start-up, supply current
* run at a corner: benches/run_block.sh bias CORNER (tt ss_hot ff_cold ss_cold ff_hot)
.include header.spice
.include cells.spice
.options method=trap

* STEADY INSTANCE
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xb en dcop divp bufp vdd 0 bias
Vsd dcop dco 0
Vsv divp div 0
Vsb bufp buf 0
XLdco dco dco 0 0 sg13_lv_nmos w=8u l=0.3u ng=4  ; mirror diode of the DCO
XLdiv div div 0 0 sg13_lv_nmos w=4u l=0.5u ng=4  ; mirror diode of the divider
XLbuf buf buf 0 0 sg13_lv_nmos w=2u l=0.25u ng=1  ; mirror diode of the output buffer

* HEADROOM INSTANCE
Vdd2 vdd2 0 {vdd}
Xh vdd2 hd hv hb vdd2 0 bias
Vhd hd 0 {vdd-0.45}  ; lowest output headroom
Vhv hv 0 {vdd-0.45}
Vhb hb 0 {vdd-0.45}

* SUPPLY RAMP INSTANCE
Vdd3 vdd3 0 PWL(0 0 10n 0 110n {vdd})
Xr vdd3 rdcop rdivp rbufp vdd3 0 bias
Vrd rdcop rdco 0
XLrdco rdco rdco 0 0 sg13_lv_nmos w=8u l=0.3u ng=4
XLrdiv rdivp rdivp 0 0 sg13_lv_nmos w=4u l=0.5u ng=4
XLrbuf rbufp rbufp 0 0 sg13_lv_nmos w=2u l=0.25u ng=1
Crdco rdco 0 1p  ; tail gates and filter of the receiving block
Crdiv rdivp 0 1p
Crbuf rbufp 0 1p

* ENABLE STEP INSTANCE
Vdd4 vdd4 0 {vdd}
Vstep enb4 0 PULSE({vdd} 0 100n 50p 50p 2u 4u)
Xinv en4 enb4 vdd4 0 sg13g2_inv_1
Xe en4 edcop edivp ebufp vdd4 0 bias
Ved edcop edco 0
XLedco edco edco 0 0 sg13_lv_nmos w=8u l=0.3u ng=4
XLediv edivp edivp 0 0 sg13_lv_nmos w=4u l=0.5u ng=4
XLebuf ebufp ebufp 0 0 sg13_lv_nmos w=2u l=0.25u ng=1
Cedco edco 0 1p
Cediv edivp 0 1p
Cebuf ebufp 0 1p

.control
op
let ib_dco_ua = i(vsd)*1e6
let ib_div_ua = i(vsv)*1e6
let ib_buf_ua = i(vsb)*1e6
let v_dco = v(dco)
let v_div = v(div)
let vsg_mirror = vdd - v(xb.pg)
let v_x = v(xb.x)
let own = -i(vdd) - i(vsd) - i(vsv) - i(vsb)
let p_own_mw = own*vdd*1e3
let p_total_mw = -i(vdd)*vdd*1e3
let ib_dco_headroom_ua = i(vhd)*1e6
let ib_buf_headroom_ua = i(vhb)*1e6
let th = 0.9*i(vsd)
set thr = "$&th"
print ib_dco_ua ib_div_ua ib_buf_ua v_dco v_div vsg_mirror v_x p_own_mw p_total_mw ib_dco_headroom_ua ib_buf_headroom_ua
tran 0.2n 1u
meas tran t_ramp when i(vrd)=$thr rise=1
meas tran t_en when i(ved)=$thr rise=1
meas tran i_off_ua find i(vdd4) at=90n
let start_vdd_ns = t_ramp*1e9 - 10
let start_en_ns = t_en*1e9 - 100
let i_off_na = -i_off_ua*1e9
print start_vdd_ns start_en_ns i_off_na
meas tran i_end_ramp find i(vrd) at=0.99u
meas tran i_max_ramp max i(vrd)
meas tran i_max_en max i(ved)
.endc
.end
