Priham DSB noise figure, estimate from .noise at frozen LO points

.include ../spice/priham.spice
.param vcc_v={vdd} trim_code=32
.param lo_amp=0.3 rf_amp=0 rf_freq=2.441e9 rf_phase=0
.include fixture.spice

* The .noise and the first .ac run at the 1 MHz IF. The RF input is
* capacitive (about 4.2 kohm between the pins at 1 MHz, 25.9 - j330 ohm at
* 2.441 GHz), so a 1 MHz analysis alone refers the RF band to the pins through
* the wrong divider. At each phase a second .ac at the RF gives the pin
* voltage per unit EMF there; benches/scripts/noise_post.tcl scales the 1 MHz transfer
* from the pins to the IF by it for the signal converted from the RF band
* (frozen_gain_db and the reference of the NF) and for the source's own noise
* in the two sidebands of 2 LO, and keeps the source's baseband noise, which
* reaches the IF through c0, and every other source at 1 MHz (the reasoning
* is written out in noise_post.tcl). The .noise also gives the source
* resistors' own output density, which the folding counts at 290 K: ngspice 45
* makes a resistor with temp=16.85 noise at 317 K at every circuit
* temperature (its resistance does take 16.85 C), so the fixture's source is
* 9.3 % too noisy in .noise.

* holds the LO node at one phase through 10 ohm (a stiffer source stalls
* the operating point); open while the LO runs
.param force_ohm=1e12
vforce force 0 dc 0
rforce force xdut.lo {force_ohm}

.control
set sqrnoise
let frozen = vector(32)
let density = 0
let h_re = 0
let h_im = 0
let k = 0
let p_re = 0
let p_im = 0
let q_re = 0
let q_im = 0
let source = 0
set rf_hz = 2.441e9

* measure the LO-node waveform over one period after settling
tran 5p 41n 0 5p
repeat 32
  let at_time = 40n + (const.k + 0.5)/(32*1.22e9)
  meas tran level find v(xdut.lo) at=$&at_time
  let const.frozen[const.k] = level
  let const.k = const.k + 1
end
setplot const
destroy all

echo "phases 32" > noise_meta.txt
echo "source_ohm 100" >> noise_meta.txt
echo "source_temp_k 290" >> noise_meta.txt
echo "baseband_sources 0" >> noise_meta.txt
echo "rf_hz $rf_hz" >> noise_meta.txt
echo "# k onoise_v2hz h_re h_im" > noise_points.txt
echo "# k source_v2hz, pin voltage per unit EMF at 1 MHz (re im) and at rf_hz (re im)" > noise_source.txt

* freeze the LO node at each phase
* A failed analysis leaves the last values in place, so density starts each
* phase at -1 and the source's density and pin voltages at 0, which the
* folding refuses.
alterparam force_ohm = 10
reset
let k = 0
repeat 32
  setplot const
  let density = -1
  let p_re = 0
  let p_im = 0
  let q_re = 0
  let q_im = 0
  let source = 0
  let value = const.frozen[const.k]
  alter vforce dc = $&value
  noise v(ifp,ifn) vrf lin 1 1meg 1meg 1
  let const.density = onoise_spectrum
  let const.source = onoise_rrfp + onoise_rrfn
  ac lin 1 1meg 1meg
  let const.h_re = real(v(ifp) - v(ifn))
  let const.h_im = imag(v(ifp) - v(ifn))
  let const.p_re = real(v(rfp) - v(rfn))
  let const.p_im = imag(v(rfp) - v(rfn))
  ac lin 1 $rf_hz $rf_hz
  let const.q_re = real(v(rfp) - v(rfn))
  let const.q_im = imag(v(rfp) - v(rfn))
  setplot const
  echo "$&k $&density $&h_re $&h_im" >> noise_points.txt
  echo "$&k $&source $&p_re $&p_im $&q_re $&q_im" >> noise_source.txt
  destroy all
  let k = k + 1
end
echo "noise: 32 frozen LO points, the source's own density and the pin voltages at 1 MHz and $rf_hz Hz written"
.endc

.end
