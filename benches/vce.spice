Priham largest collector-emitter voltage, LO 3 dB above nominal

.include ../spice/priham.spice
.param vcc_v={vdd} trim_code=32
* LO +3 dB; RF at -30 dBm available, on 2LO so that the IF sits still
.param lo_amp=0.4243 rf_amp=28.28m rf_freq=2.44e9 rf_phase=0
.include fixture.spice

* KLU runs the extracted core 1.5 times faster
.options klu

.control
save all
set wr_vecnames
set wr_singlescale

* four RF phases catch the IF swing in both directions
alterparam rf_phase = 0
reset
tran 10p 43.2n 35n 10p
linearize
wrdata nodes_0.txt all
destroy all

alterparam rf_phase = 90
reset
tran 10p 43.2n 35n 10p
linearize
wrdata nodes_1.txt all
destroy all

alterparam rf_phase = 180
reset
tran 10p 43.2n 35n 10p
linearize
wrdata nodes_2.txt all
destroy all

alterparam rf_phase = 270
reset
tran 10p 43.2n 35n 10p
linearize
wrdata nodes_3.txt all
destroy all
.endc

.end
