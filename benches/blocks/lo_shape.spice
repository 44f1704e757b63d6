Priham LO drive at the LO node, limiter driving the real core

.include ../../spice/priham.spice
.param vcc_v={vdd} trim_code=32
.param lo_amp=0.3 rf_amp=0 rf_freq=2.441e9 rf_phase=0
.include ../fixture.spice

* KLU runs the extracted core 1.5 times faster
.options klu

.control
save v(xdut.lo) v(rfp) v(rfn)

* window of 16 LO periods after 24.6 ns, sampled at 200 points a period
let period = 1/1.22e9
let dt = period/200
let nwin = 3200
let i0 = 6000
let tstop = (i0 + nwin + 10)*dt
let c0all = vector(3)
let k = 0

* nominal LO at 27, -20 and 85 C
foreach tc 27 -20 85
  option temp=$tc
  echo "lo_shape: transient at $tc C"
  tran $&dt $&tstop 0 $&dt
  linearize v(xdut.lo) v(rfp) v(rfn)

  * effective drive: LO node against the RF bases' common mode
  let vt = 8.617333e-5*($tc + 273.15)
  let x = v(xdut.lo) - (v(rfp) + v(rfn))/2
  let xw = x[i0, i0 + nwin - 1]
  let tw = time[i0, i0 + nwin - 1]
  let s = 1/(cosh(xw/(2*vt))^2)
  let w1 = 2*pi*1.22e9
  let fund = 2*sqrt(mean(xw*cos(w1*tw))^2 + mean(xw*sin(w1*tw))^2)
  let a = fund/(2*vt)
  let peak = (vecmax(xw) - vecmin(xw))/2/(2*vt)
  let c0 = mean(s)
  let c2 = sqrt(mean(s*cos(2*w1*tw))^2 + mean(s*sin(2*w1*tw))^2)
  let ratio = c0/c2
  let dc = mean(xw)*1e3
  let fund_mv = fund*1e3
  set tag = $tc
  if $tc lt 0
    set tag = m20
  end
  echo "fundamental_mv_$tag = $&fund_mv"
  echo "a_$tag = $&a"
  echo "a_peak_$tag = $&peak"
  echo "c2_$tag = $&c2"
  echo "c0_$tag = $&c0"
  echo "c0_over_c2_$tag = $&ratio"
  echo "lo_rf_dc_mv_$tag = $&dc"
  let c0all[k] = c0
  let k = k + 1
  destroy all
end
let c0flat = (vecmax(c0all) - vecmin(c0all))/mean(c0all)*100
echo "c0_flat_pct = $&c0flat"
.endc
.end
