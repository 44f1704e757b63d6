Priham RF and LO port impedance and RF-side DC, LO on

.include ../../spice/priham.spice
.param vcc_v={vdd} trim_code=32
.param lo_amp=0.3 rf_amp=0 rf_freq=2.441e9 rf_phase=0
.include ../fixture.spice

* KLU runs the extracted core 1.5 times faster
.options klu

* inject common-mode DC current into the RF pins
* Ideal current sources, a probe of the DC path that the RF source must
* give, off except in the two injection runs.
.param cm_ua=0
icm_p 0 rfp dc {0.5e-6*cm_ua}
icm_n 0 rfn dc {0.5e-6*cm_ua}

* read one centre tap's resistance on a replica, through an ideal 0.1 V probe
vtap tap_a 0 0.1
xtap tap_a 0 0 rppd w=1e-6 l=8e-6 b=0 m=1

.control
save v(rfp) v(rfn) v(lop) v(lon) v(ifp) v(ifn) v(xdut.lo) v(xdut.rfb) i(vrf) i(vlop) i(vlon) i(vtap)

* check the sign conventions below against the small-signal RF impedance
* with the LO off
ac lin 1 2.441e9 2.441e9
let zoff = (v(rfp) - v(rfn))/(-i(vrf))
let rf_r_off = real(zoff)
let rf_x_off = imag(zoff)
echo "rf_r_lo_off_ohm = $&rf_r_off"
echo "rf_x_lo_off_ohm = $&rf_x_off"
destroy all
setplot const

* set up the runs: LO alone, -40 dBm tone at 0 and 180 degrees, 5 uA
* common mode in and out
* The tone runs are subtracted so that the 2LO leakage (2.440 GHz, only
* 1 MHz from the tone) and every even-order product drop out of the
* tone's phasors, which a record of 20 ns could not separate otherwise.
let tone = 0*vector(5)
let phase = 0*vector(5)
let cm = 0*vector(5)
let tone[1] = 8.94e-3
let tone[2] = 8.94e-3
let phase[2] = 180
let cm[3] = 5
let cm[4] = -5

* keep each run's phasors and DC levels
let vrf_re = 0*vector(5)
let vrf_im = 0*vector(5)
let irf_re = 0*vector(5)
let irf_im = 0*vector(5)
let vlo_re = 0*vector(5)
let vlo_im = 0*vector(5)
let ilo_re = 0*vector(5)
let ilo_im = 0*vector(5)
let rfp_dc = 0*vector(5)
let rfn_dc = 0*vector(5)
let lo_dc = 0*vector(5)
let rfb_dc = 0*vector(5)
let isrc_dc = 0*vector(5)
let ifp_dc = 0*vector(5)
let ifn_dc = 0*vector(5)
let rf_drift = 0*vector(5)
let if_drift = 0*vector(5)
let rtap = 0

* settle 30 LO periods from the operating point, then 24 LO periods of record
let k = 0
repeat 5
  setplot const
  let amp = tone[k]
  let deg = phase[k]
  let ua = cm[k]
  alterparam rf_amp = $&amp
  alterparam rf_phase = $&deg
  alterparam cm_ua = $&ua
  reset
  tran 10p 44.2623n 24.5902n 10p
  linearize
  let t0 = time[0]
  let span = 24/1.22e9
  let window = 0.5 - 0.5*cos(2*pi*(time - t0)/span)
  let wsum = mean(window)

  * take Hann-windowed phasors at 2.441 GHz and 1.22 GHz, peak amplitude
  let crf = window*cos(2*pi*2.441e9*time)
  let srf = window*sin(2*pi*2.441e9*time)
  let clo = window*cos(2*pi*1.22e9*time)
  let slo = window*sin(2*pi*1.22e9*time)
  let vrf = v(rfp) - v(rfn)
  let irf = -i(vrf)
  let vlo = v(lop) - v(lon)
  let ilo = 0.5*(i(vlon) - i(vlop))
  let const.vrf_re[const.k] = 2*mean(vrf*crf)/wsum
  let const.vrf_im[const.k] = -2*mean(vrf*srf)/wsum
  let const.irf_re[const.k] = 2*mean(irf*crf)/wsum
  let const.irf_im[const.k] = -2*mean(irf*srf)/wsum
  let const.vlo_re[const.k] = 2*mean(vlo*clo)/wsum
  let const.vlo_im[const.k] = -2*mean(vlo*slo)/wsum
  let const.ilo_re[const.k] = 2*mean(ilo*clo)/wsum
  let const.ilo_im[const.k] = -2*mean(ilo*slo)/wsum

  * average the DC levels over the 24 whole LO periods
  let const.rfp_dc[const.k] = mean(v(rfp))
  let const.rfn_dc[const.k] = mean(v(rfn))
  let const.lo_dc[const.k] = mean(v(xdut.lo))
  let const.rfb_dc[const.k] = mean(v(xdut.rfb))
  let const.isrc_dc[const.k] = -mean(i(vrf))
  let const.ifp_dc[const.k] = mean(v(ifp))
  let const.ifn_dc[const.k] = mean(v(ifn))
  let const.rtap = -0.1/mean(i(vtap))

  * check the settling, second half of the record less the first
  let half = floor(length(time)/2)
  let last = length(time) - 1
  let rf_side = 0.5*(v(rfp) + v(rfn)) - v(xdut.lo)
  let if_cm = 0.5*(v(ifp) + v(ifn))
  let const.rf_drift[const.k] = mean(rf_side[half,last]) - mean(rf_side[0,half-1])
  let const.if_drift[const.k] = mean(if_cm[half,last]) - mean(if_cm[0,half-1])
  destroy all
  setplot const
  let k = k + 1
end

* take the RF input impedance from the difference of the two tone runs
let vr = vrf_re[1] - vrf_re[2]
let vi = vrf_im[1] - vrf_im[2]
let ir = irf_re[1] - irf_re[2]
let ii = irf_im[1] - irf_im[2]
let imag2 = ir^2 + ii^2
let rf_r = (vr*ir + vi*ii)/imag2
let rf_x = (vi*ir - vr*ii)/imag2
let zmag2 = rf_r^2 + rf_x^2
let rf_rp = zmag2/rf_r
let rf_cp_ff = 1e15*(-rf_x/zmag2)/(2*pi*2.441e9)
let gre = ((rf_r - 100)*(rf_r + 100) + rf_x^2)/((rf_r + 100)^2 + rf_x^2)
let gim = 200*rf_x/((rf_r + 100)^2 + rf_x^2)
let rf_rl = -10*log10(gre^2 + gim^2)
let rf_pin_mv = 0.5e3*sqrt(vr^2 + vi^2)
let rf_source_ua = 0.5e6*sqrt(ir^2 + ii^2)
echo "rf_r_ohm = $&rf_r"
echo "rf_x_ohm = $&rf_x"
echo "rf_rp_ohm = $&rf_rp"
echo "rf_cp_ff = $&rf_cp_ff"
echo "rf_return_loss_db = $&rf_rl"
echo "rf_pin_amplitude_mv = $&rf_pin_mv"
echo "rf_source_current_ua = $&rf_source_ua"

* report what the subtraction took out, the two tone runs' mean
let leak = sqrt((vrf_re[1] + vrf_re[2])^2 + (vrf_im[1] + vrf_im[2])^2)
let rf_leak_pct = 100*leak/sqrt(vr^2 + vi^2)
echo "rf_leak_share_pct = $&rf_leak_pct"

* take the LO port impedance at the fundamental from the LO-only run
let vr = vlo_re[0]
let vi = vlo_im[0]
let ir = ilo_re[0]
let ii = ilo_im[0]
let imag2 = ir^2 + ii^2
let lo_r = (vr*ir + vi*ii)/imag2
let lo_x = (vi*ir - vr*ii)/imag2
let gre = ((lo_r - 100)*(lo_r + 100) + lo_x^2)/((lo_r + 100)^2 + lo_x^2)
let gim = 200*lo_x/((lo_r + 100)^2 + lo_x^2)
let lo_rl = -10*log10(gre^2 + gim^2)
let lo_port_mv = 1e3*sqrt(vr^2 + vi^2)
let lo_source_ma = 1e3*sqrt(ir^2 + ii^2)
echo "lo_r_ohm = $&lo_r"
echo "lo_x_ohm = $&lo_x"
echo "lo_return_loss_db = $&lo_rl"
echo "lo_port_amplitude_mv = $&lo_port_mv"
echo "lo_source_current_ma = $&lo_source_ma"

* report the RF-side DC with the LO on and the base current drawn at each pin
let rfp_v = rfp_dc[0]
let rfn_v = rfn_dc[0]
let rf_cm = 0.5*(rfp_dc + rfn_dc)
let lo_rf_mv = 1e3*(lo_dc[0] - rf_cm[0])
let ibp = 1e6*((rfb_dc[0] - rfp_dc[0])/rtap + isrc_dc[0])
let ibn = 1e6*((rfb_dc[0] - rfn_dc[0])/rtap - isrc_dc[0])
let isrc_ua = 1e6*isrc_dc[0]
let rtap_ohm = rtap
let ifcm_lo_on = 0.5*(ifp_dc[0] + ifn_dc[0])
echo "rfp_dc_v = $&rfp_v"
echo "rfn_dc_v = $&rfn_v"
echo "lo_rf_dc_mv = $&lo_rf_mv"
echo "rfp_base_ua = $&ibp"
echo "rfn_base_ua = $&ibn"
echo "source_dc_ua = $&isrc_ua"
echo "tap_ohm = $&rtap_ohm"
echo "if_cm_lo_on_v = $&ifcm_lo_on"

* report the drift over the LO-only record
let rf_drift_uv = 1e6*rf_drift[0]
let if_drift_uv = 1e6*if_drift[0]
echo "lo_rf_dc_drift_uv = $&rf_drift_uv"
echo "if_cm_drift_uv = $&if_drift_uv"

* find the common-mode resistance against the LO node and the current for 5 mV
let shift_in = 1e3*((rf_cm[3] - lo_dc[3]) - (rf_cm[0] - lo_dc[0]))
let shift_out = 1e3*((rf_cm[4] - lo_dc[4]) - (rf_cm[0] - lo_dc[0]))
let lo_move_in = 1e3*(lo_dc[3] - lo_dc[0])
let r_in = 1e3*shift_in/5
let r_out = -1e3*shift_out/5
let i_in = 5e3/r_in
let i_out = 5e3/r_out
echo "cm_shift_in_mv = $&shift_in"
echo "cm_shift_out_mv = $&shift_out"
echo "lo_node_move_in_mv = $&lo_move_in"
echo "cm_r_in_ohm = $&r_in"
echo "cm_r_out_ohm = $&r_out"
echo "cm_inject_max_ua = $&i_in"
echo "cm_draw_max_ua = $&i_out"
.endc

.end
