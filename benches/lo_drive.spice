Priham gain against LO drive, 3 dB below to 3 dB above nominal

.include ../spice/priham.spice
.param vcc_v={vdd} trim_code=32
* the tone sits 20 MHz above 2LO so that one IF period spans 50 ns; the
* IF filter's loss there is the same at every LO level and drops out of
* the change
.param lo_amp=0.3 rf_amp=0.894m rf_freq=2.46e9 rf_phase=0
.include fixture.spice

* KLU runs the extracted core 1.5 times faster
.options klu

.control
save v(ifp) v(ifn) v(rfp) v(rfn)
let gains = vector(3)
let levels = vector(3)
let levels[0] = 0.2121
let levels[1] = 0.3
let levels[2] = 0.4243

* settle 40 ns, then one coherent IF period at each LO level
let k = 0
repeat 3
  setplot const
  let amp = levels[k]
  alterparam lo_amp = $&amp
  reset
  tran 10p 90n 40n 10p
  linearize v(ifp) v(ifn) v(rfp) v(rfn)
  let vif = v(ifp) - v(ifn)
  let vrf = v(rfp) - v(rfn)
  let wif = 2*pi*20e6*time
  let wrf = 2*pi*2.46e9*time
  let aif = 2*sqrt(mean(vif*cos(wif))^2 + mean(vif*sin(wif))^2)
  let arf = 2*sqrt(mean(vrf*cos(wrf))^2 + mean(vrf*sin(wrf))^2)
  let const.gains[const.k] = 20*log10(aif/arf)
  destroy all
  setplot const
  let k = k + 1
end

let g_low = gains[0]
let g_nom = gains[1]
let g_high = gains[2]
let change = vecmax(gains) - vecmin(gains)
echo "gain_lo_low_db = $&g_low"
echo "gain_lo_nominal_db = $&g_nom"
echo "gain_lo_high_db = $&g_high"
echo "gain_change_db = $&change"
.endc

.end
