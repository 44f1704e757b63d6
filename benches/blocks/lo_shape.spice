* Priham LO limiter: drive shape at the LO node

.param flo=1.22g
.param lo_scale=1

* supplies and reference
VCC vcc 0 dc {vdd}
VCCL vccl 0 dc {vdd}
BIREF vcc iref I = 50u*((temper+273.15)/300.15)*(7.0/rsh_rsil)/(1+3.1e-3*(temper-27)+0.3e-6*(temper-27)*(temper-27))
xbias vcc 0 iref vbn ibp ibd bias
VIBP ibp 0 {vdd-0.9}
VIBD ibd 0 {vdd-0.9}

* LO source, 100 ohm differential
VLOP lops 0 dc 0 sin(0 {0.3*lo_scale} {flo})
VLON lons 0 dc 0 sin(0 {-0.3*lo_scale} {flo})
RLOP lops lop 50
RLON lons lon 50

xlim vccl 0 lop lon vbn lo rfb lob lo_limiter

* RF side: centre taps and the floating source resistance
RCTP rfb rfp 2k
RCTN rfb rfn 2k
RSRC rfp rfn 100
CNP lob rfp 30f
CNN lob rfn 30f

* core stand-in: two groups of 24 LO-side and 24 RF-side units
VCOL col 0 1.75
IEA ea 0 1.5m
IEB eb 0 1.5m
xla1 col lo ea 0 npn13G2 Nx=1
xla2 col lo ea 0 npn13G2 Nx=1
xla3 col lo ea 0 npn13G2 Nx=1
xla4 col lo ea 0 npn13G2 Nx=1
xla5 col lo ea 0 npn13G2 Nx=1
xla6 col lo ea 0 npn13G2 Nx=1
xla7 col lo ea 0 npn13G2 Nx=1
xla8 col lo ea 0 npn13G2 Nx=1
xla9 col lo ea 0 npn13G2 Nx=1
xla10 col lo ea 0 npn13G2 Nx=1
xla11 col lo ea 0 npn13G2 Nx=1
xla12 col lo ea 0 npn13G2 Nx=1
xla13 col lo ea 0 npn13G2 Nx=1
xla14 col lo ea 0 npn13G2 Nx=1
xla15 col lo ea 0 npn13G2 Nx=1
xla16 col lo ea 0 npn13G2 Nx=1
xla17 col lo ea 0 npn13G2 Nx=1
xla18 col lo ea 0 npn13G2 Nx=1
xla19 col lo ea 0 npn13G2 Nx=1
xla20 col lo ea 0 npn13G2 Nx=1
xla21 col lo ea 0 npn13G2 Nx=1
xla22 col lo ea 0 npn13G2 Nx=1
xla23 col lo ea 0 npn13G2 Nx=1
xla24 col lo ea 0 npn13G2 Nx=1
xra1 col rfp ea 0 npn13G2 Nx=1
xra2 col rfp ea 0 npn13G2 Nx=1
xra3 col rfp ea 0 npn13G2 Nx=1
xra4 col rfp ea 0 npn13G2 Nx=1
xra5 col rfp ea 0 npn13G2 Nx=1
xra6 col rfp ea 0 npn13G2 Nx=1
xra7 col rfp ea 0 npn13G2 Nx=1
xra8 col rfp ea 0 npn13G2 Nx=1
xra9 col rfp ea 0 npn13G2 Nx=1
xra10 col rfp ea 0 npn13G2 Nx=1
xra11 col rfp ea 0 npn13G2 Nx=1
xra12 col rfp ea 0 npn13G2 Nx=1
xra13 col rfp ea 0 npn13G2 Nx=1
xra14 col rfp ea 0 npn13G2 Nx=1
xra15 col rfp ea 0 npn13G2 Nx=1
xra16 col rfp ea 0 npn13G2 Nx=1
xra17 col rfp ea 0 npn13G2 Nx=1
xra18 col rfp ea 0 npn13G2 Nx=1
xra19 col rfp ea 0 npn13G2 Nx=1
xra20 col rfp ea 0 npn13G2 Nx=1
xra21 col rfp ea 0 npn13G2 Nx=1
xra22 col rfp ea 0 npn13G2 Nx=1
xra23 col rfp ea 0 npn13G2 Nx=1
xra24 col rfp ea 0 npn13G2 Nx=1
xlb1 col lo eb 0 npn13G2 Nx=1
xlb2 col lo eb 0 npn13G2 Nx=1
xlb3 col lo eb 0 npn13G2 Nx=1
xlb4 col lo eb 0 npn13G2 Nx=1
xlb5 col lo eb 0 npn13G2 Nx=1
xlb6 col lo eb 0 npn13G2 Nx=1
xlb7 col lo eb 0 npn13G2 Nx=1
xlb8 col lo eb 0 npn13G2 Nx=1
xlb9 col lo eb 0 npn13G2 Nx=1
xlb10 col lo eb 0 npn13G2 Nx=1
xlb11 col lo eb 0 npn13G2 Nx=1
xlb12 col lo eb 0 npn13G2 Nx=1
xlb13 col lo eb 0 npn13G2 Nx=1
xlb14 col lo eb 0 npn13G2 Nx=1
xlb15 col lo eb 0 npn13G2 Nx=1
xlb16 col lo eb 0 npn13G2 Nx=1
xlb17 col lo eb 0 npn13G2 Nx=1
xlb18 col lo eb 0 npn13G2 Nx=1
xlb19 col lo eb 0 npn13G2 Nx=1
xlb20 col lo eb 0 npn13G2 Nx=1
xlb21 col lo eb 0 npn13G2 Nx=1
xlb22 col lo eb 0 npn13G2 Nx=1
xlb23 col lo eb 0 npn13G2 Nx=1
xlb24 col lo eb 0 npn13G2 Nx=1
xrb1 col rfn eb 0 npn13G2 Nx=1
xrb2 col rfn eb 0 npn13G2 Nx=1
xrb3 col rfn eb 0 npn13G2 Nx=1
xrb4 col rfn eb 0 npn13G2 Nx=1
xrb5 col rfn eb 0 npn13G2 Nx=1
xrb6 col rfn eb 0 npn13G2 Nx=1
xrb7 col rfn eb 0 npn13G2 Nx=1
xrb8 col rfn eb 0 npn13G2 Nx=1
xrb9 col rfn eb 0 npn13G2 Nx=1
xrb10 col rfn eb 0 npn13G2 Nx=1
xrb11 col rfn eb 0 npn13G2 Nx=1
xrb12 col rfn eb 0 npn13G2 Nx=1
xrb13 col rfn eb 0 npn13G2 Nx=1
xrb14 col rfn eb 0 npn13G2 Nx=1
xrb15 col rfn eb 0 npn13G2 Nx=1
xrb16 col rfn eb 0 npn13G2 Nx=1
xrb17 col rfn eb 0 npn13G2 Nx=1
xrb18 col rfn eb 0 npn13G2 Nx=1
xrb19 col rfn eb 0 npn13G2 Nx=1
xrb20 col rfn eb 0 npn13G2 Nx=1
xrb21 col rfn eb 0 npn13G2 Nx=1
xrb22 col rfn eb 0 npn13G2 Nx=1
xrb23 col rfn eb 0 npn13G2 Nx=1
xrb24 col rfn eb 0 npn13G2 Nx=1

.control
save v(lo) v(rfp) v(rfn) i(vccl) v(ea) v(eb)
save v(xlim.o1p) v(xlim.o1n) v(xlim.t1) v(xlim.s1) v(xlim.es1)
save v(xlim.o2p) v(xlim.o2n) v(xlim.t2) v(xlim.s2) v(xlim.es2a) v(xlim.es2b)
save v(xlim.vccf) v(xlim.e1) v(xlim.sf1) v(xlim.esf1a) v(xlim.esf1b)
save v(xlim.e2) v(xlim.sf2) v(xlim.esf2a) v(xlim.esf2b)

* window of 16 LO periods after 20 ns, sampled at 200 points a period
let period = 1/1.22e9
let dt = period/200
let nwin = 3200
let i0 = 4900
let tstop = (i0 + nwin + 10)*dt
let t0 = i0*dt
let t1 = (i0 + nwin)*dt
let c0all = vector(3)
let k = 0

* nominal LO at three temperatures, then -3 dB cold and +3 dB hot
foreach run 1 2 3 4 5
  if $run = 1
    set tc = 27
    set tag = 27
  end
  if $run = 2
    set tc = -20
    set tag = m20
  end
  if $run = 3
    set tc = 85
    set tag = 85
  end
  if $run = 4
    set tc = -20
    set tag = m3db
    alterparam lo_scale = 0.708
    reset
  end
  if $run = 5
    set tc = 85
    set tag = p3db
    alterparam lo_scale = 1.413
    reset
  end
  option temp=$tc
  echo "lo_shape: transient at $tc C, run $tag"
  tran $&dt $&tstop 0 $&dt

  meas tran ilim avg i(vccl) from=$&t0 to=$&t1
  let supply = -ilim*1e3
  set supply = "$&supply"
  let tailmin = vecmin(v(ea)) lt vecmin(v(eb)) ? vecmin(v(ea)) : vecmin(v(eb))
  set tailmin = "$&tailmin"

  * largest Vce of the limiter devices
  let vce = vecmax(v(xlim.o1p) - v(xlim.t1))
  let vce = vecmax(v(xlim.o1n) - v(xlim.t1)) gt vce ? vecmax(v(xlim.o1n) - v(xlim.t1)) : vce
  let vce = vecmax(v(xlim.s1) - v(xlim.es1)) gt vce ? vecmax(v(xlim.s1) - v(xlim.es1)) : vce
  let vce = vecmax(v(xlim.o2p) - v(xlim.t2)) gt vce ? vecmax(v(xlim.o2p) - v(xlim.t2)) : vce
  let vce = vecmax(v(xlim.o2n) - v(xlim.t2)) gt vce ? vecmax(v(xlim.o2n) - v(xlim.t2)) : vce
  let vce = vecmax(v(xlim.s2) - v(xlim.es2a)) gt vce ? vecmax(v(xlim.s2) - v(xlim.es2a)) : vce
  let vce = vecmax(v(xlim.s2) - v(xlim.es2b)) gt vce ? vecmax(v(xlim.s2) - v(xlim.es2b)) : vce
  let vce = vecmax(v(xlim.vccf) - v(xlim.e1)) gt vce ? vecmax(v(xlim.vccf) - v(xlim.e1)) : vce
  let vce = vecmax(v(xlim.sf1) - v(xlim.esf1a)) gt vce ? vecmax(v(xlim.sf1) - v(xlim.esf1a)) : vce
  let vce = vecmax(v(xlim.sf1) - v(xlim.esf1b)) gt vce ? vecmax(v(xlim.sf1) - v(xlim.esf1b)) : vce
  let vce = vecmax(v(xlim.vccf) - v(xlim.e2)) gt vce ? vecmax(v(xlim.vccf) - v(xlim.e2)) : vce
  let vce = vecmax(v(xlim.sf2) - v(xlim.esf2a)) gt vce ? vecmax(v(xlim.sf2) - v(xlim.esf2a)) : vce
  let vce = vecmax(v(xlim.sf2) - v(xlim.esf2b)) gt vce ? vecmax(v(xlim.sf2) - v(xlim.esf2b)) : vce
  set vce = "$&vce"

  * drive figures on the uniform grid
  linearize v(lo) v(rfp) v(rfn)
  let vt = 8.617333e-5*($tc + 273.15)
  let x = v(lo) - (v(rfp) + v(rfn))/2
  let xw = x[i0, i0 + nwin - 1]
  let tw = time[i0, i0 + nwin - 1]
  let s = 1/(cosh(xw/(2*vt))^2)
  let a = (vecmax(xw) - vecmin(xw))/2/(2*vt)
  let c0 = mean(s)
  let w2 = 4*pi*1.22e9
  let c2 = sqrt(mean(s*cos(w2*tw))^2 + mean(s*sin(w2*tw))^2)
  let dc = mean(xw)*1e3
  echo "a_$tag = $&a"
  echo "c2_$tag = $&c2"
  echo "c0_$tag = $&c0"
  echo "lo_rf_dc_mv_$tag = $&dc"
  echo "limiter_ma_$tag = $supply"
  echo "tail_min_v_$tag = $tailmin"
  echo "limiter_vce_max_v_$tag = $vce"
  if $run lt 4
    let c0all[k] = c0
    let k = k + 1
  end
  if $run = 1
    echo "lo_rf_dc_mv = $&dc"
    echo "limiter_ma = $supply"
  end
  destroy all
end
let c0flat = (vecmax(c0all) - vecmin(c0all))/mean(c0all)*100
echo "c0_flat_pct = $&c0flat"
.endc
.end
