Priham conversion gain, 2.441 GHz RF to 1 MHz IF

.include ../spice/priham.spice
.param vcc_v={vdd} trim_code=32
* nominal LO, -60 dBm available from 100 ohm
.param lo_amp=0.3 rf_amp=0.894m rf_freq=2.441e9 rf_phase=0
.include fixture.spice

.control
save v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.lo) v(xdut.rfb)

* settle 0.1 us, then one coherent microsecond
tran 10p 1.1u 0.1u 10p
linearize v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.lo)

let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
let wif = 2*pi*1e6*time
let wrf = 2*pi*2.441e9*time
let aif = 2*sqrt(mean(vif*cos(wif))^2 + mean(vif*sin(wif))^2)
let arf = 2*sqrt(mean(vrf*cos(wrf))^2 + mean(vrf*sin(wrf))^2)
let gain = 20*log10(aif/arf)
let lo_rf = 1e3*(mean(v(xdut.lo)) - mean((v(rfp) + v(rfn))/2))
let if_mv = 1e3*aif
let rf_mv = 1e3*arf
echo "gain_db = $&gain"
echo "if_amplitude_mv = $&if_mv"
echo "rf_pin_amplitude_mv = $&rf_mv"
echo "lo_rf_dc_mv = $&lo_rf"
.endc

.end
