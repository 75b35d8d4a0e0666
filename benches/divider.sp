divider bench: counts, duty, power, input capacitance and restart on the bias block's current
* Run with benches/run_block.sh divider CORNER fin=FIN_HZ amp=AMP_V [vcm=V]; it writes header.spice, cells.spice and
* stimulus.spice (.param fin, amp, vcm) next to a copy of this deck.
.include header.spice
.include cells.spice
.include bias.spice
.param vcm=0.6
.include stimulus.spice
.options method=trap
* The clocks rest high at DC, so the inner nodes of the ten TSPC stages (chain and restart register)
* see only leakage. With 1 Tohm shunts Newton finds no operating point at tt and ff_cold; 10 Gohm
* (0.1 nA a volt) defines them and moves a 1 fF dynamic node by under 1 mV in a 3 ns hold.
.options rshunt=1e10
.param rsrc=140

* RESTART TIMES
* Restarts follow the counting window, 12.8 ns wide like the logic's. Each comes 1/8 of an input
* period later in the tank's phase than the one before; nbase is even, so they also spread over the
* CML period, and the spacings of 16, 32 and 48 extra input periods meet the chain at four points
* of its div64 period. The ninth restart never falls, as when the reference stops.
.param tin={1/fin}
.param tw=12.8n
.param nbase={2*ceil(7.5n*fin)}
.param trs0={8n + 200*tin}
.param trs1={trs0 + (nbase + 1.125)*tin}
.param trs2={trs1 + (nbase + 17.125)*tin}
.param trs3={trs2 + (nbase + 1.125)*tin}
.param trs4={trs3 + (nbase + 33.125)*tin}
.param trs5={trs4 + (nbase + 1.125)*tin}
.param trs6={trs5 + (nbase + 49.125)*tin}
.param trs7={trs6 + (nbase + 1.125)*tin}
.param trs8={trs7 + (nbase + 1.125)*tin}
.param tstop={trs8 + 1n + 170*tin}

* SUPPLIES
* The bias block has its own supply, so vdd carries the divider alone.
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vddl vddl 0 {vdd}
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

* RESTART FROM THE LOGIC
* Two kit inverters on the logic's own supply give restart a gate's edges.
Vrs rs_src 0 PWL(0 0 {trs0} 0 {trs0+40p} {vdd} {trs0+tw} {vdd} {trs0+tw+40p} 0
+ {trs1} 0 {trs1+40p} {vdd} {trs1+tw} {vdd} {trs1+tw+40p} 0
+ {trs2} 0 {trs2+40p} {vdd} {trs2+tw} {vdd} {trs2+tw+40p} 0
+ {trs3} 0 {trs3+40p} {vdd} {trs3+tw} {vdd} {trs3+tw+40p} 0
+ {trs4} 0 {trs4+40p} {vdd} {trs4+tw} {vdd} {trs4+tw+40p} 0
+ {trs5} 0 {trs5+40p} {vdd} {trs5+tw} {vdd} {trs5+tw+40p} 0
+ {trs6} 0 {trs6+40p} {vdd} {trs6+tw} {vdd} {trs6+tw+40p} 0
+ {trs7} 0 {trs7+40p} {vdd} {trs7+tw} {vdd} {trs7+tw+40p} 0
+ {trs8} 0 {trs8+40p} {vdd})
Xrs1 rs_b rs_src vddl 0 sg13g2_inv_1
Xrs2 restart rs_b vddl 0 sg13g2_inv_1

* DIVIDER AND LOADS
Xdiv inp inn ib en restart div32 div64 vdd 0 divider
* The master latch is symmetric and starts at its balance point, which a noiseless transient never
* leaves: 100 uA for 200 ps across mn and mp sets which way it falls, as in the DCO and loop benches.
Ikick xdiv.mn xdiv.mp PULSE(0 100u 10p 10p 10p 200p 1)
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

.save v(div32) v(div64) v(restart) v(xdiv.gateb) v(vdd) i(vdd) i(vib)
.save v(ic) v(is) v(vc) v(vs) v(icn) v(isn) v(vcn) v(vsn)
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
* RESTARTS
* For each restart: its rise, the one-shot (gateb low), the release (gateb's rise) and the div64
* rises after the release, in input cycles. The count from the release must be the same for every
* restart. Where the second rise comes before the next restart, and after the last restart, which
* stays high, div64 must keep its period.
echo "restart columns: tank phase, CML phase, one-shot, release to div64 rise (rounded, exact), restart rise to div64 rise, all in input cycles"
let nrs = 9
let tnext = r64c
let ccount = -1
let cmin = 1e9
let cmax = -1e9
let rmin = 1e9
let rmax = -1e9
let shotmin = 1e9
let shotmax = -1e9
let checked = 0
let badperiod = 0
let missing = 0
let k = 0
while k < nrs
  let trs = 0
  let thold = 0
  let trel = 0
  let t64a = 0
  let t64b = 0
  let t64c = 0
  let trsn = 0
  meas tran trs when v(restart)=0.6 rise=1 td=tnext
  meas tran thold when v(xdiv.gateb)=0.6 fall=1 td=trs
  meas tran trel when v(xdiv.gateb)=0.6 rise=1 td=thold
  meas tran t64a when v(div64)=0.6 rise=1 td=trel
  meas tran t64b when v(div64)=0.6 rise=2 td=trel
  if k < nrs - 1
    meas tran trsn when v(restart)=0.6 rise=1 td=trel
  else
    meas tran t64c when v(div64)=0.6 rise=3 td=trel
  end
  if ( trs = 0 ) or ( thold = 0 ) or ( trel = 0 ) or ( t64b = 0 ) or ( ( k < nrs - 1 ) and ( trsn = 0 ) )
    let missing = missing + 1
  end
  let rph = trs*fin - floor(trs*fin)
  let rcml = trs*fin/2 - floor(trs*fin/2)
  let rshot = (trel - thold)*fin
  let rexact = (t64a - trel)*fin
  let rcount = floor(rexact + 0.5)
  let rrise = (t64a - trs)*fin
  echo "restart_$&k = $&rph $&rcml $&rshot $&rcount $&rexact $&rrise"
  if ( ccount >= 0 ) and ( rcount <> ccount )
    let ccount = -2
  end
  if ccount = -1
    let ccount = rcount
  end
  if rexact < cmin
    let cmin = rexact
  end
  if rexact > cmax
    let cmax = rexact
  end
  if rrise < rmin
    let rmin = rrise
  end
  if rrise > rmax
    let rmax = rrise
  end
  if rshot < shotmin
    let shotmin = rshot
  end
  if rshot > shotmax
    let shotmax = rshot
  end
  if ( k = nrs - 1 ) or ( t64b < trsn )
    let rper = (t64b - t64a)*fin
    let checked = checked + 1
    if ( rper < 63.75 ) or ( rper > 64.25 )
      let badperiod = badperiod + 1
    end
  end
  if k = nrs - 1
    let held64a = (t64b - t64a)*fin
    let held64b = (t64c - t64b)*fin
  end
  let tnext = trs + 1n
  let k = k + 1
end
echo "restart_count = $&ccount"
echo "restart_cycles_min = $&cmin"
echo "restart_cycles_max = $&cmax"
echo "restart_from_rise_min = $&rmin"
echo "restart_from_rise_max = $&rmax"
echo "restart_shot_min = $&shotmin"
echo "restart_shot_max = $&shotmax"
echo "restart_periods_checked = $&checked"
echo "restart_held_p64a = $&held64a"
echo "restart_held_p64b = $&held64b"
if missing > 0
  echo "ERROR: a restart, its one-shot or the div64 rises after it are missing"
  quit 1
end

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
if ( ccount < 0 ) or ( cmax - cmin > 0.25 )
  echo "FAIL: the count from a restart's release to the next div64 rise depends on the restart's phase"
  quit 2
end
if ( shotmin < 3.5 ) or ( shotmax > 4.5 )
  echo "FAIL: the restart one-shot is not two CML cycles"
  quit 2
end
if ( badperiod > 0 ) or ( held64a < 63.75 ) or ( held64a > 64.25 ) or ( held64b < 63.75 ) or ( held64b > 64.25 )
  echo "FAIL: div64 lost its period after a restart"
  quit 2
end
quit 0
.endc
.end
