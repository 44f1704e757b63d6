Priham output noise shares at the balanced LO phase, estimate from .noise

.include ../spice/priham.spice
.param vcc_v={vdd} trim_code=32
.param lo_amp=0.3 rf_amp=0 rf_freq=2.441e9 rf_phase=0
.include fixture.spice

* holds the LO node at the RF-side DC
.param force_ohm=1e12
vforce force 0 dc 0
rforce force xdut.lo {force_ohm}

.control
set sqrnoise
let balance = 0
op
let const.balance = (v(rfp) + v(rfn))/2
setplot const
destroy all
alterparam force_ohm = 1e-3
reset
alter vforce dc = $&balance

* every source's share of the IF noise at 1 MHz
noise v(ifp,ifn) vrf lin 1 1meg 1meg 1
print all > noise_shares.txt
.endc

.end
