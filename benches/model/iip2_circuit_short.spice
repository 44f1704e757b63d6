Priham IIP2 on transistors, short record, two tones at 2LO + 15 MHz and 2LO + 20 MHz

.include ../../spice/priham.spice
.param vcc_v={vdd} trim_code=32
* first tone from the fixture's source, 20 mV peak EMF at 2.455 GHz
.param lo_amp=0.3 rf_amp=20m rf_freq=2.455e9 rf_phase=0
.include ../fixture.spice

* second tone, 20 mV peak EMF at 2.460 GHz, as a current across the pins
irf2 rfn rfp dc 0 sin(0 0.2m 2.460e9 0 0 0)

.options klu

.control
save v(ifp) v(ifn) v(rfp) v(rfn)

* settle 0.1 us, then 200 ns, one period of the 5 MHz grid that every
* product of the LO and the tones falls on
tran 10p 0.3u 0.1u 10p
linearize v(ifp) v(ifn) v(rfp) v(rfn)
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
let n = length(vif) - 1
let vif = vif[0, n - 1]
let vrf = vrf[0, n - 1]
let tt = time[0, n - 1]

let w = 2*pi*2.455e9*tt
let tone_a = 2*sqrt(mean(vrf*cos(w))^2 + mean(vrf*sin(w))^2)
let w = 2*pi*2.460e9*tt
let tone_b = 2*sqrt(mean(vrf*cos(w))^2 + mean(vrf*sin(w))^2)
let w = 2*pi*5e6*tt
let im2 = 2*sqrt(mean(vif*cos(w))^2 + mean(vif*sin(w))^2)
let w = 2*pi*15e6*tt
let if_a = 2*sqrt(mean(vif*cos(w))^2 + mean(vif*sin(w))^2)
let w = 2*pi*20e6*tt
let if_b = 2*sqrt(mean(vif*cos(w))^2 + mean(vif*sin(w))^2)

* refer the tones and the IM2 to 1 MHz through the load's pole
let pole = 11.54e6
let gain_a = if_a/tone_a*sqrt(1 + (15e6/pole)^2)/sqrt(1 + (1e6/pole)^2)
let gain_b = if_b/tone_b*sqrt(1 + (20e6/pole)^2)/sqrt(1 + (1e6/pole)^2)
let gain_1 = (gain_a + gain_b)/2
let im2_1 = im2*sqrt(1 + (5e6/pole)^2)/sqrt(1 + (1e6/pole)^2)
let intercept = tone_a*tone_b*gain_1/im2_1
let iip2 = 10*log10(intercept^2/200/1e-3)

let tone_a_mv = 1e3*tone_a
let tone_b_mv = 1e3*tone_b
let im2_uv = 1e6*im2_1
let gain_db = 20*log10(gain_1)
echo "tone_a_mv = $&tone_a_mv"
echo "tone_b_mv = $&tone_b_mv"
echo "im2_uv = $&im2_uv"
echo "gain_1mhz_db = $&gain_db"
echo "iip2_circuit_dbm = $&iip2"
.endc

.end
