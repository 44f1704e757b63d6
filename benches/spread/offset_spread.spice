Priham untrimmed IF offset, middle code, LO on, RF port terminated

.include ../../spice/priham.spice
.param vcc_v={vdd} trim_code=32
.param lo_amp=0.3 rf_amp=0 rf_freq=2.441e9 rf_phase=0
.include ../fixture.spice

* KLU runs the extracted core 1.5 times faster
.options klu

.control
save v(ifp) v(ifn)

* settle 80 ns from the operating point, then 24 whole LO periods
tran 20p 100n 80.33n 20p
linearize v(ifp) v(ifn)
let offset_mv = mean(v(ifp) - v(ifn))*1e3
echo "offset_mv = $&offset_mv"
.endc

.end
