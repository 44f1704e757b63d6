Priham current from each supply with the LO on

.include ../../spice/priham.spice
.param vcc_v={vdd} trim_code=32
.param lo_amp=0.3 rf_amp=0 rf_freq=2.441e9 rf_phase=0
.include ../fixture.spice

.options klu

.control
* The fixture's reference current leaves the VCC source, so it is read from
* the IREF source itself and taken off the VCC total.
save i(vcc) i(vdig) @biref[i] v(iref)

* settle 50 LO periods (41.0 ns), then average over 12 whole periods
let period = 1/1.22e9
let t1 = 50*period
let t2 = 62*period
let tstop = t2 + 0.1n
tran 20p $&tstop 0 20p
meas tran ivcc avg i(vcc) from=$&t1 to=$&t2
meas tran ivdig avg i(vdig) from=$&t1 to=$&t2
meas tran iiref avg @biref[i] from=$&t1 to=$&t2
meas tran viref avg v(iref) from=$&t1 to=$&t2

* currents drawn from each source
let vcc_ma = -1e3*ivcc - 1e3*iiref
let vdig_na = -1e9*ivdig
let iref_ua = 1e6*iiref
let total_ma = -1e3*(ivcc + ivdig)
echo "vcc_current_ma = $&vcc_ma"
echo "vdig_current_na = $&vdig_na"
echo "iref_current_ua = $&iref_ua"
echo "iref_voltage_v = $&viref"
echo "total_current_ma = $&total_ma"
.endc

.end
