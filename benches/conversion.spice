Priham conversion gain, 2.441 GHz RF to 1 MHz IF

.include ../spice/priham.spice
.param vcc_v={vdd} trim_code=32
* nominal LO, -60 dBm available from 100 ohm
.param lo_amp=0.3 rf_amp=0.894m rf_freq=2.441e9 rf_phase=0
.include fixture.spice

* KLU runs the extracted core 1.5 times faster
.options klu

.control
save v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.lo)

* settle 0.1 us, then 0.2 us of record
* A least-squares fit of DC and the 1 MHz IF over 0.2 us agrees with the
* coherent 1 us record within 0.005 dB at tt, slow and fast
* (conversion_record), at less than a third of the simulated time.
tran 10p 0.3u 0.1u 10p
linearize v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.lo)

let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
let c = cos(2*pi*1e6*time)
let s = sin(2*pi*1e6*time)

* fit DC, cosine and sine of the IF (normal equations by Cramer's rule)
let m1 = mean(c)
let m2 = mean(s)
let mcc = mean(c*c)
let mss = mean(s*s)
let mcs = mean(c*s)
let my = mean(vif)
let myc = mean(vif*c)
let mys = mean(vif*s)
let det = (mcc*mss - mcs*mcs) - m1*(m1*mss - mcs*m2) + m2*(m1*mcs - mcc*m2)
let dc = (my*(mcc*mss - mcs*mcs) - m1*(myc*mss - mcs*mys) + m2*(myc*mcs - mcc*mys))/det
let ac = ((myc*mss - mcs*mys) - my*(m1*mss - mcs*m2) + m2*(m1*mys - myc*m2))/det
let as = ((mcc*mys - myc*mcs) - m1*(m1*mys - myc*m2) + my*(m1*mcs - mcc*m2))/det
let aif = sqrt(ac^2 + as^2)

* RF at the pins, coherent over whole RF periods
let wrf = 2*pi*2.441e9*time
let arf = 2*sqrt(mean(vrf*cos(wrf))^2 + mean(vrf*sin(wrf))^2)

let gain = 20*log10(aif/arf)
let lo_rf = 1e3*(mean(v(xdut.lo)) - mean((v(rfp) + v(rfn))/2))
let if_mv = 1e3*aif
let rf_mv = 1e3*arf
let dc_mv = 1e3*dc
echo "gain_db = $&gain"
echo "if_amplitude_mv = $&if_mv"
echo "rf_pin_amplitude_mv = $&rf_mv"
echo "if_dc_mv = $&dc_mv"
echo "lo_rf_dc_mv = $&lo_rf"
.endc

.end
