outbuf bench: 5 GHz tank signal through source resistance, 50 fF + 20 fF loads, duty, swing, power, input C
* run at a corner: benches/run_block.sh outbuf CORNER (tt ss_hot ff_cold ss_cold ff_hot)
.include header.spice
.include cells.spice
.options method=trap
.param freq=5e9 amp=0.4 vcm=0.6
* amp 0.4 is 0.8 V peak differential, the smallest tank swing; 0.6 gives 1.2 V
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

* BUFFER
Vddb vddb 0 {vdd}
Iref pd 0 50u
XMbd pd pd vddb vddb sg13_lv_pmos w=8u l=1u ng=1  ; bench current source with the bias block's compliance
XMbo ib pd vddb vddb sg13_lv_pmos w=8u l=1u ng=1
Xb inp inn ib en clk_p clk_n vdd 0 outbuf
Clp clk_p 0 50f  ; serializer clock input
Cwp clk_p 0 20f  ; wire
Cln clk_n 0 50f
Cwn clk_n 0 20f

* INPUT CAPACITANCE INSTANCE
Vdd2 vdd2 0 {vdd}
Vacp acp 0 DC {vcm} AC 0.5
Vacn acn 0 DC {vcm} AC 0.5 180
Iib2 vdd2 ib2 50u  ; ideal is fine for the small-signal input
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
meas tran i_on avg i(vdd) from=250n to=255n
meas tran vhigh max v(clk_p) from=250n to=255n
meas tran vlow min v(clk_p) from=250n to=255n
let swing_v = vhigh - vlow
let power_mw = -i_on*vdd[0]*1e3
let off_current_ua = abs(i_off)*1e6
let off_clk_p = off_p
let off_clk_n = off_n
print freq_ghz duty_p_pct duty_n_pct skew_ps swing_v power_mw off_current_ua off_clk_p off_clk_n
.endc
.end
