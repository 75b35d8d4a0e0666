divider bench: counts, duty, power and input capacitance on the bias block's current
* Run with benches/run_block.sh divider CORNER fin=FIN_HZ amp=AMP_V [vcm=V]; it writes header.spice, cells.spice and
* stimulus.spice (.param fin, amp, vcm) next to a copy of this deck.
.include header.spice
.include cells.spice
.include bias.spice
.param vcm=0.6
.include stimulus.spice
.options method=trap
* The TSPC nodes float at DC; without a shunt the operating point can fail at ss and -40 C.
.options rshunt=1e12
.param rsrc=140
.param tstop={8n + 200/fin}

* SUPPLIES
* The bias block has its own supply, so vdd carries the divider alone.
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Ven en 0 {vdd}

* BIAS
Xbias en ib_dco ib_div ib_buf vddb 0 bias
Vib ib_div ib 0
XLdco ib_dco ib_dco 0 0 sg13_lv_nmos w=8u l=0.3u ng=4  ; the DCO's mirror diode
XLbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=4u l=0.25u ng=2  ; the output buffer's mirror diode

* TANK-LIKE INPUT
* amp is the differential peak; rsrc is half the tank's parallel resistance at Q = 10.
* The tank's common mode moves from 0.45 V at ss_hot to 0.6 V at ff_cold, so vcm can follow it.
Vsp sp 0 SIN({vcm} {amp/2} {fin})
Vsn sn 0 SIN({vcm} {-amp/2} {fin})
Rsp sp inp {rsrc}
Rsn sn inn {rsrc}

* DIVIDER AND LOADS
Xdiv inp inn ib en div32 div64 vdd 0 divider
Cw32 div32 0 10f  ; wire estimate to the counter
Cw64 div64 0 10f  ; wire estimate to the PFD
Xff32 q32 q32n div32 q32n vdd vdd 0 sg13g2_dfrbp_1
Xff64 q64 q64n div64 q64n vdd vdd 0 sg13g2_dfrbp_1

* INPUT CURRENT PROJECTIONS
* Fundamentals of each input's current and voltage, for the input capacitance
Bic ic 0 V=(v(sp)-v(inp))/rsrc*cos(2*pi*fin*time)
Bis is 0 V=(v(sp)-v(inp))/rsrc*sin(2*pi*fin*time)
Bvc vc 0 V=(v(inp)-vcm)*cos(2*pi*fin*time)
Bvs vs 0 V=(v(inp)-vcm)*sin(2*pi*fin*time)
Bicn icn 0 V=(v(sn)-v(inn))/rsrc*cos(2*pi*fin*time)
Bisn isn 0 V=(v(sn)-v(inn))/rsrc*sin(2*pi*fin*time)
Bvcn vcn 0 V=(v(inn)-vcm)*cos(2*pi*fin*time)
Bvsn vsn 0 V=(v(inn)-vcm)*sin(2*pi*fin*time)

.tran 4p {tstop}

.control
run
let fin = @vsp[sin][3]

* div64 and div32 edges after start-up
* A failed measure keeps its old value, so each starts at zero.
let r64a = 0
let r64b = 0
let r64c = 0
let f64a = 0
let r32a = 0
let r32b = 0
let r32c = 0
let r32d = 0
let r32e = 0
let f32a = 0
meas tran r64a when v(div64)=0.6 rise=1 td=8n
meas tran r64b when v(div64)=0.6 rise=2 td=8n
meas tran r64c when v(div64)=0.6 rise=3 td=8n
meas tran f64a when v(div64)=0.6 fall=1 td=r64a
meas tran r32a when v(div32)=0.6 rise=1 td=8n
meas tran r32b when v(div32)=0.6 rise=2 td=8n
meas tran r32c when v(div32)=0.6 rise=3 td=8n
meas tran r32d when v(div32)=0.6 rise=4 td=8n
meas tran r32e when v(div32)=0.6 rise=5 td=8n
meas tran f32a when v(div32)=0.6 fall=1 td=r32a
if ( r64c = 0 ) or ( r32e = 0 ) or ( f64a = 0 ) or ( f32a = 0 )
  echo "ERROR: missing div32 or div64 edges"
  quit 1
end

rusage trantime tranpoints

* periods in input periods
let p64 = vector(2)
let p64[0] = (r64b - r64a)*fin
let p64[1] = (r64c - r64b)*fin
let p32 = vector(4)
let p32[0] = (r32b - r32a)*fin
let p32[1] = (r32c - r32b)*fin
let p32[2] = (r32d - r32c)*fin
let p32[3] = (r32e - r32d)*fin
let duty64 = 100*(f64a - r64a)/(r64b - r64a)
let duty32 = 100*(f32a - r32a)/(r32b - r32a)

* supply, bias current and input over two exact div64 periods
meas tran iavg avg i(vdd) from=r64a to=r64c
meas tran iib avg i(vib) from=r64a to=r64c
meas tran aic integ v(ic) from=r64a to=r64c
meas tran ais integ v(is) from=r64a to=r64c
meas tran avc integ v(vc) from=r64a to=r64c
meas tran avs integ v(vs) from=r64a to=r64c
meas tran aicn integ v(icn) from=r64a to=r64c
meas tran aisn integ v(isn) from=r64a to=r64c
meas tran avcn integ v(vcn) from=r64a to=r64c
meas tran avsn integ v(vsn) from=r64a to=r64c
let cinp = (aic*avs - ais*avc)/(avc*avc + avs*avs)/(2*pi*fin)
let cinn = (aicn*avsn - aisn*avcn)/(avcn*avcn + avsn*avsn)/(2*pi*fin)

let p64min = vecmin(p64)
let p64max = vecmax(p64)
let p32min = vecmin(p32)
let p32max = vecmax(p32)
let pmw = (-iavg + iib)*mean(v(vdd))*1e3
let ib_ua = iib*1e6
let cinp_ff = cinp*1e15
let cinn_ff = cinn*1e15
echo "p64min = $&p64min"
echo "p64max = $&p64max"
echo "p32min = $&p32min"
echo "p32max = $&p32max"
echo "duty32 = $&duty32"
echo "duty64 = $&duty64"
echo "pmw = $&pmw"
echo "ib_ua = $&ib_ua"
echo "cinp_ff = $&cinp_ff"
echo "cinn_ff = $&cinn_ff"
if ( p64min < 63.75 ) or ( p64max > 64.25 ) or ( p32min < 31.75 ) or ( p32max > 32.25 )
  echo "FAIL: wrong division ratio"
  quit 2
end
if ( duty32 < 45 ) or ( duty32 > 55 ) or ( duty64 < 45 ) or ( duty64 > 55 )
  echo "FAIL: duty cycle outside 45 to 55 %"
  quit 2
end
if ( cinp_ff > 15 ) or ( cinn_ff > 15 ) or ( pmw > 3 )
  echo "FAIL: input capacitance or power over budget"
  quit 2
end
quit 0
.endc
.end
