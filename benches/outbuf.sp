outbuf bench: 5 GHz tank signal through source resistance, 50 fF + 20 fF loads, duty, swing, power, input C
* run at a corner: benches/run_block.sh outbuf CORNER [amp=A] [vcm=V] (tt ss_hot ff_cold ss_cold ff_hot)
.include header.spice
.include cells.spice
.include bias.spice
.options method=trap
.param freq=5e9 amp=0.4 vcm=0.6
.include stimulus.spice
* amp is the peak of each side: 0.4 is 0.8 V peak differential, 0.25 is 0.5 V, below the DCO's smallest swing
* vcm is the tank's common mode, 0.45 V at ss_hot to 0.6 V at ff_cold
* The duty loops settle in about 200 ns, so the outputs are measured from 250 ns.

* TANK SIGNAL
Vtp tp 0 SIN({vcm} {amp} {freq} 0 0 0)
Vtn tn 0 SIN({vcm} {amp} {freq} 0 0 180)
Rtp tp inp 140  ; half the tank's parallel resistance at Q = 10
Rtn tn inn 140

* ENABLE
Vdd vdd 0 {vdd}
Ven enb 0 PULSE({vdd} 0 2n 50p 50p 1u 2u)
Xen en enb vdd 0 sg13g2_inv_1

* BIAS
* The bias block runs from its own supply and is on from the start, as in the IP, where it is
* enabled before the buffer. ib_buf reaches the buffer through a 0 V source.
Vddb vddb 0 {vdd}
Xbias vddb ib_dco ib_div ib_buf vddb 0 bias
XLdco ib_dco ib_dco 0 0 sg13_lv_nmos w=8u l=0.3u ng=4  ; the DCO's mirror diode
XLdiv ib_div ib_div 0 0 sg13_lv_nmos w=4u l=0.5u ng=4  ; the divider's mirror diode
Vib ib_buf ib 0

* BUFFER
Xb inp inn ib en clk_p clk_n vdd 0 outbuf
Clp clk_p 0 50f  ; serializer clock input
Cwp clk_p 0 20f  ; wire
Cln clk_n 0 50f
Cwn clk_n 0 20f

* INPUT CAPACITANCE INSTANCE
Vdd2 vdd2 0 {vdd}
Vacp acp 0 DC {vcm} AC 0.5
Vacn acn 0 DC {vcm} AC 0.5 180
Xbias2 vdd2 ib2_dco ib2_div ib2 vdd2 0 bias
XL2dco ib2_dco ib2_dco 0 0 sg13_lv_nmos w=8u l=0.3u ng=4
XL2div ib2_div ib2_div 0 0 sg13_lv_nmos w=4u l=0.5u ng=4
Xac acp acn ib2 vdd2 acclkp acclkn vdd2 0 outbuf
Cac1 acclkp 0 70f
Cac2 acclkn 0 70f

.control
ac lin 1 5e9 5e9
let cin_ff = abs(imag(i(vacp)))/(2*pi*5e9*0.5)*1e15
print cin_ff
tran 4p 260n 0 4p
let half = vdd[0]/2
set th = "$&half"
meas tran off_p find v(clk_p) at=1.9n
meas tran off_n find v(clk_n) at=1.9n
meas tran i_off avg i(vdd) from=1n to=1.9n
let sr = 0
let sf = 0
let nsr = 0
let nsf = 0
foreach k 1 2 3 4 5 6 7 8 9 10
  meas tran r when v(clk_p)=$th rise=$k from=250n
  meas tran f when v(clk_p)=$th fall=$k from=250n
  meas tran nr when v(clk_n)=$th rise=$k from=250n
  meas tran nf when v(clk_n)=$th fall=$k from=250n
  let sr = sr + r
  let sf = sf + f
  let nsr = nsr + nr
  let nsf = nsf + nf
  if $k = 1
    let r1 = r
  end
end
let period = (r - r1)/9
let x = (sf - sr)/10/period
let duty_p_pct = 100*(x - floor(x))
let y = (nsf - nsr)/10/period
let duty_n_pct = 100*(y - floor(y))
let z = (nsf - sr)/10/period
let skew_ps = 1e12*period*(z - floor(z+0.5))
let freq_ghz = 1e-9/period
* The 49th rise after 250 ns falls at 259.8 ns only if neither output dropped or added an edge.
let last_p = 0
let last_n = 0
meas tran last_p when v(clk_p)=$th rise=49 from=250n
meas tran last_n when v(clk_n)=$th rise=49 from=250n
let last_rise_p_ns = last_p*1e9
let last_rise_n_ns = last_n*1e9
meas tran ib_avg avg i(vib) from=250n to=255n
let ib_ua = ib_avg*1e6
meas tran i_on avg i(vdd) from=250n to=255n
meas tran vhigh max v(clk_p) from=250n to=255n
meas tran vlow min v(clk_p) from=250n to=255n
let swing_v = vhigh - vlow
let power_mw = (-i_on + ib_avg)*vdd[0]*1e3
let off_current_ua = abs(i_off)*1e6
let off_clk_p = off_p
let off_clk_n = off_n
print freq_ghz duty_p_pct duty_n_pct skew_ps last_rise_p_ns last_rise_n_ns swing_v power_mw ib_ua off_current_ua off_clk_p off_clk_n
if ( last_p = 0 ) or ( last_n = 0 )
  echo "FAIL: an output stopped toggling after 250 ns"
  quit 2
end
if ( duty_p_pct < 47 ) or ( duty_p_pct > 53 ) or ( duty_n_pct < 47 ) or ( duty_n_pct > 53 )
  echo "FAIL: duty cycle outside 50 +- 3 %"
  quit 2
end
if ( power_mw > 8 ) or ( cin_ff > 15 )
  echo "FAIL: power or input capacitance over budget"
  quit 2
end
quit 0
.endc
.end
