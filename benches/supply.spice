Priham supply current with the LO on

.include ../spice/priham.spice
.param vcc_v={vdd} trim_code=32
.param lo_amp=0.3 rf_amp=0 rf_freq=2.441e9 rf_phase=0
.include fixture.spice

* KLU runs the extracted core 1.5 times faster
.options klu

.control
save i(vcc) i(vdig)

* settle, then average over 24 whole LO periods
tran 20p 60.7n 40n 20p
meas tran ivcc avg i(vcc) from=40.98361n to=60.65574n
meas tran ivdig avg i(vdig) from=40.98361n to=60.65574n
let total = -1e3*(ivcc + ivdig)
let vdig_ua = -1e6*ivdig
echo "current_ma = $&total"
echo "vdig_current_ua = $&vdig_ua"
.endc

.end
