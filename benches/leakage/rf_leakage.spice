Priham LO and 2LO leakage at the RF pins

.include ../../spice/priham.spice
.param vcc_v={vdd} trim_code=32
.param lo_amp=0.3 rf_amp=0 rf_freq=2.441e9 rf_phase=0
.include ../fixture.spice

.options klu

* centre tap of the RF source, open in the floating run
* 100 pF on each side of the zero EMF is 1.3 ohm at 1.22 GHz, so each pin
* sees 50 ohm to AC ground. The DC of the tap follows the RF bases with a
* time constant of about 200 ns and stays near its LO-off value, which
* moves the bases by only a fraction of the tap shift.
.param tap_farad=1e-18
ctap_p rf_ep 0 {tap_farad}
ctap_n rf_en 0 {tap_farad}

.control
save v(rfp) v(rfn)

* window of 8 LO periods after 30 periods (24.6 ns), 200 points a period
let period = 1/1.22e9
let dt = period/200
let i0 = 6000
let nwin = 1600
let tstop = (i0 + nwin + 10)*dt
let w1 = 2*pi*1.22e9
let w2 = 2*w1

* floating source (common mode open), then centre-tapped (25 ohm)
foreach farad 1e-18 100e-12
  set tag = floating
  if $farad gt 1e-15
    set tag = centre_tap
  end
  alterparam tap_farad = $farad
  reset
  echo "rf_leakage: transient, $tag source"
  tran $&dt $&tstop 0 10p
  linearize v(rfp) v(rfn)

  * coherent amplitudes over whole LO periods
  let tw = time[i0, i0 + nwin - 1]
  let cm = (v(rfp)[i0, i0 + nwin - 1] + v(rfn)[i0, i0 + nwin - 1])/2
  let dm = v(rfp)[i0, i0 + nwin - 1] - v(rfn)[i0, i0 + nwin - 1]
  let cm1 = 2e3*sqrt(mean(cm*cos(w1*tw))^2 + mean(cm*sin(w1*tw))^2)
  let cm2 = 2e3*sqrt(mean(cm*cos(w2*tw))^2 + mean(cm*sin(w2*tw))^2)
  let dm1 = 2e3*sqrt(mean(dm*cos(w1*tw))^2 + mean(dm*sin(w1*tw))^2)
  let dm2 = 2e3*sqrt(mean(dm*cos(w2*tw))^2 + mean(dm*sin(w2*tw))^2)

  * differential power into 100 ohm, from the peak in mV
  let dbm1 = 10*log10((dm1*1e-3)^2/200/1e-3)
  let dbm2 = 10*log10((dm2*1e-3)^2/200/1e-3)
  echo "lo_cm_mv_$tag = $&cm1"
  echo "lo_dm_mv_$tag = $&dm1"
  echo "lo_dm_dbm_$tag = $&dbm1"
  echo "lo2_cm_mv_$tag = $&cm2"
  echo "lo2_dm_mv_$tag = $&dm2"
  echo "lo2_dm_dbm_$tag = $&dbm2"
  destroy all
end
.endc

.end
