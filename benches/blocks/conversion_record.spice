Priham conversion gain, short least-squares records against the coherent microsecond

.include ../../spice/priham.spice
.param vcc_v={vdd} trim_code=32
.param lo_amp=0.3 rf_amp=0.894m rf_freq=2.441e9 rf_phase=0
.include ../fixture.spice

* KLU runs the extracted core 1.5 times faster
.options klu

.control
save v(ifp) v(ifn) v(rfp) v(rfn)
tran 10p 1.1u 0 10p
linearize v(ifp) v(ifn) v(rfp) v(rfn)
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
let wif = 2*pi*1e6*time
let wrf = 2*pi*2.441e9*time
let tt = time

* coherent microsecond after 0.1 us, as the first landing measured it
let sel = (tt ge 0.1u) * (tt lt 1.1u)
let n = mean(sel)
let ci = mean(sel*vif*cos(wif))/n
let si = mean(sel*vif*sin(wif))/n
let cr = mean(sel*vrf*cos(wrf))/n
let sr = mean(sel*vrf*sin(wrf))/n
let gain_1us = 20*log10(sqrt(ci^2 + si^2)/sqrt(cr^2 + sr^2))
echo "gain_1us_db = $&gain_1us"

* least-squares fit of DC and the 1 MHz IF over shorter records
foreach start 100 150 200
  foreach span 200 300 400
    let t0 = $start*1e-9
    let t1 = t0 + $span*1e-9
    let sel = (tt ge t0) * (tt lt t1)
    let n = mean(sel)
    let c = cos(wif)
    let s = sin(wif)
    let m1 = mean(sel*c)/n
    let m2 = mean(sel*s)/n
    let mcc = mean(sel*c*c)/n
    let mss = mean(sel*s*s)/n
    let mcs = mean(sel*c*s)/n
    let my = mean(sel*vif)/n
    let myc = mean(sel*vif*c)/n
    let mys = mean(sel*vif*s)/n
    let det = 1*(mcc*mss - mcs*mcs) - m1*(m1*mss - mcs*m2) + m2*(m1*mcs - mcc*m2)
    let dc = (my*(mcc*mss - mcs*mcs) - m1*(myc*mss - mcs*mys) + m2*(myc*mcs - mcc*mys))/det
    let ac = (1*(myc*mss - mcs*mys) - my*(m1*mss - mcs*m2) + m2*(m1*mys - myc*m2))/det
    let as = (1*(mcc*mys - myc*mcs) - m1*(m1*mys - myc*m2) + my*(m1*mcs - mcc*m2))/det
    let cr = mean(sel*vrf*cos(wrf))/n
    let sr = mean(sel*vrf*sin(wrf))/n
    let g = 20*log10(sqrt(ac^2 + as^2)/sqrt(cr^2 + sr^2))
    let err = g - gain_1us
    let dcmv = dc*1e3
    echo "fit from $start ns over $span ns: gain $&g dB, error $&err dB, dc $&dcmv mV"
  end
end
.endc

.end
