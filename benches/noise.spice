Priham DSB noise figure, estimate from .noise at frozen LO points

.include ../spice/priham.spice
.param vcc_v={vdd} trim_code=32
.param lo_amp=0.3 rf_amp=0 rf_freq=2.441e9 rf_phase=0
.include fixture.spice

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
echo "# k onoise_v2hz h_re h_im" > noise_points.txt

* freeze the LO node at each phase
* A failed analysis leaves the last values in place, so density starts each
* phase at -1, which the folding refuses.
alterparam force_ohm = 10
reset
let k = 0
repeat 32
  setplot const
  let density = -1
  let value = const.frozen[const.k]
  alter vforce dc = $&value
  noise v(ifp,ifn) vrf lin 1 1meg 1meg
  let const.density = onoise_spectrum
  ac lin 1 1meg 1meg
  let const.h_re = real(v(ifp) - v(ifn))
  let const.h_im = imag(v(ifp) - v(ifn))
  setplot const
  echo "$&k $&density $&h_re $&h_im" >> noise_points.txt
  destroy all
  let k = k + 1
end
echo "noise: 32 frozen LO points written"
.endc

.end
