* Priham trim fixture: LO on, RF port terminated
* needs .param vcc_v trim_code

.param lo_amp=0.3 rf_amp=0 rf_freq=2.441e9 rf_phase=0
.include fixture.spice

* KLU runs the extracted core 1.5 times faster
.options klu
