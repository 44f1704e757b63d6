Priham IIP2 on transistors, two tones at 2LO + 5 MHz and 2LO + 6 MHz

.include ../../spice/priham.spice
.param vcc_v={vdd} trim_code=32
* first tone from the fixture's source, 20 mV peak EMF at 2.445 GHz
.param lo_amp=0.3 rf_amp=20m rf_freq=2.445e9 rf_phase=0
.include ../fixture.spice

* Second tone, 20 mV peak EMF at 2.446 GHz. A current of EMF / 100 ohm
* across the pins, in parallel with the fixture's source branch, adds that
* EMF in series with the same 100 ohm.
irf2 rfn rfp dc 0 sin(0 0.2m 2.446e9 0 0 0)

* AC current probes into the core's outputs, open at DC, for the load's pole
iprobe_p 0 xdut.outp dc 0 ac 1
iprobe_n 0 xdut.outn dc 0 ac 1 180

.options klu

.control
save v(ifp) v(ifn) v(rfp) v(rfn)

* settle 0.1 us, then one coherent microsecond
tran 10p 1.1u 0.1u 10p
linearize v(ifp) v(ifn) v(rfp) v(rfn)
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
let n = length(vif) - 1
let vif = vif[0, n - 1]
let vrf = vrf[0, n - 1]
let tt = time[0, n - 1]

let w = 2*pi*2.445e9*tt
let tone_a = 2*sqrt(mean(vrf*cos(w))^2 + mean(vrf*sin(w))^2)
let w = 2*pi*2.446e9*tt
let tone_b = 2*sqrt(mean(vrf*cos(w))^2 + mean(vrf*sin(w))^2)
let w = 2*pi*1e6*tt
let im2_re = 2*mean(vif*cos(w))
let im2_im = 2*mean(vif*sin(w))
let im2 = sqrt(im2_re^2 + im2_im^2)
let w = 2*pi*5e6*tt
let if_a = 2*sqrt(mean(vif*cos(w))^2 + mean(vif*sin(w))^2)
let w = 2*pi*6e6*tt
let if_b = 2*sqrt(mean(vif*cos(w))^2 + mean(vif*sin(w))^2)
let if_dc = mean(vif)

* print the drawn area of every pair and tail device of the core, so that
* a record can check that its model runs carried this sample's draws
let device = 322
while device le 423
  print @q.xdut.xcore.x{$&device}.qnpn13g2[area]
  let device = device + 1
end

* IF pole of the load at the corner's operating point, from the probes
* alone (the fixture's RF source carries ac 1)
set record_plot = $curplot
save v(xdut.outp) v(xdut.outn)
alter @vrf[acmag] = 0
ac lin 3 1e3 1e6
let load_ratio = (v(xdut.outp)[0] - v(xdut.outn)[0])/(v(xdut.outp)[2] - v(xdut.outn)[2])
let pole = 1e6/imag(load_ratio)
let pole_mhz = pole/1e6
echo "if_pole_mhz = $&pole_mhz"

* gain at 1 MHz from the two fundamentals, through that single pole
let tone_a = {$record_plot}.tone_a
let tone_b = {$record_plot}.tone_b
let im2 = {$record_plot}.im2
let if_dc = {$record_plot}.if_dc
let gain_a = {$record_plot}.if_a/tone_a*sqrt(1 + (5e6/pole)^2)/sqrt(1 + (1e6/pole)^2)
let gain_b = {$record_plot}.if_b/tone_b*sqrt(1 + (6e6/pole)^2)/sqrt(1 + (1e6/pole)^2)
let gain_1 = (gain_a + gain_b)/2
let intercept = tone_a*tone_b*gain_1/im2
let iip2 = 10*log10(intercept^2/200/1e-3)

let tone_a_mv = 1e3*tone_a
let tone_b_mv = 1e3*tone_b
let im2_uv = 1e6*im2
let im2_re_uv = 1e6*{$record_plot}.im2_re
let im2_im_uv = 1e6*{$record_plot}.im2_im
let if_dc_mv = 1e3*if_dc
let gain_db = 20*log10(gain_1)
echo "tone_a_mv = $&tone_a_mv"
echo "tone_b_mv = $&tone_b_mv"
echo "im2_uv = $&im2_uv"
echo "im2_re_uv = $&im2_re_uv"
echo "im2_im_uv = $&im2_im_uv"
echo "if_dc_mv = $&if_dc_mv"
echo "gain_1mhz_db = $&gain_db"
echo "iip2_circuit_dbm = $&iip2"
.endc

.end
