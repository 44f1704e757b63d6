Priham offset shift between a floating and a centre-tapped RF termination

.include ../spice/priham.spice
.param vcc_v={vdd} trim_code=32
.param lo_amp=0.3 rf_amp=0 rf_freq=2.441e9 rf_phase=0
.include fixture.spice

* KLU runs the extracted core 1.5 times faster
.options klu

* AC ground of the centre tap, open in the floating run
* 1 nF is 0.13 ohm at 1.22 GHz, but through the 2 kohm taps it would take
* about 2 us to follow the 9 to 19 mV that the LO adds to the RF bases' DC level.
* vtap therefore steps the tap by that amount, measured in the floating run,
* in the first nanosecond, which leaves the caps precharged to the level
* they would settle at.
.param cm_farad=1e-18 tap_shift=0
ccm_p rf_ep tap {cm_farad}
ccm_n rf_en tap {cm_farad}
vtap tap 0 dc 0 pwl(0 0 1n {tap_shift})

.control
save v(ifp) v(ifn) v(rf_ep) v(rf_en)
let floating_mv = 0
let balun_mv = 0
let tap_floating_v = 0
let tap_balun_v = 0
let tap_step_v = 0

* a 3 mV pair offset (dA - dB), applied as source DC
alter @vrf[sin] = [ 3m 0 2.441e9 0 0 0 ]

* floating source
tran 20p 150n 0 20p
let vif = v(ifp) - v(ifn)
let vcm = 0.5*(v(rf_ep) + v(rf_en))
meas tran floating avg vif from=100n to=150n
meas tran cm_start find vcm at=0
meas tran cm_floating avg vcm from=100n to=150n
let const.floating_mv = 1e3*floating
let const.tap_floating_v = cm_floating
let const.tap_step_v = cm_floating - cm_start
setplot const
destroy all

* each pin at 50 ohm to the precharged AC ground
alterparam cm_farad = 1n
alterparam tap_shift = $&tap_step_v
reset
alter @vrf[sin] = [ 3m 0 2.441e9 0 0 0 ]
tran 20p 150n 100n 20p
let vif = v(ifp) - v(ifn)
let vcm = 0.5*(v(rf_ep) + v(rf_en))
meas tran balun avg vif from=100n to=150n
meas tran cm_balun avg vcm from=100n to=150n
let const.balun_mv = 1e3*balun
let const.tap_balun_v = cm_balun
setplot const
destroy all

let shift_mv = abs(balun_mv - floating_mv)
echo "tap_floating_v = $&tap_floating_v"
echo "tap_balun_v = $&tap_balun_v"
echo "offset_floating_mv = $&floating_mv"
echo "offset_balun_mv = $&balun_mv"
echo "offset_shift_mv = $&shift_mv"
.endc

.end
