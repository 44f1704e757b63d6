Priham offset shift between a floating and a centre-tapped RF termination

.include ../spice/priham.spice
.param vcc_v={vdd} trim_code=32
.param lo_amp=0.3 rf_amp=0 rf_freq=2.441e9 rf_phase=0
.include fixture.spice

* KLU runs the extracted core 1.5 times faster
.options klu

.param cm_farad=1e-18
ccm_p rf_ep 0 {cm_farad}
ccm_n rf_en 0 {cm_farad}

.control
save v(ifp) v(ifn)
let offsets = vector(2)

* a 3 mV pair offset (dA - dB), applied as source DC
alter @vrf[sin] = [ 3m 0 2.441e9 0 0 0 ]

* floating source, then each pin held at 50 ohm to AC ground
tran 20p 150n 100n 20p
let vif = v(ifp) - v(ifn)
meas tran floating avg vif from=100n to=150n
let const.offsets[0] = floating
destroy all
alterparam cm_farad = 10p
reset
alter @vrf[sin] = [ 3m 0 2.441e9 0 0 0 ]
tran 20p 150n 100n 20p
let vif = v(ifp) - v(ifn)
meas tran balun avg vif from=100n to=150n
let const.offsets[1] = balun
setplot const
destroy all

let floating_mv = 1e3*offsets[0]
let balun_mv = 1e3*offsets[1]
let shift_mv = abs(balun_mv - floating_mv)
echo "offset_floating_mv = $&floating_mv"
echo "offset_balun_mv = $&balun_mv"
echo "offset_shift_mv = $&shift_mv"
.endc

.end
