Priham power-up, supplies ramped with the LO running

.include ../../spice/priham.spice
.param vcc_v={vdd} trim_code=32
.param lo_amp=0.3 rf_amp=0 rf_freq=2.441e9 rf_phase=0
.include ../fixture.spice

.options klu

* ideal bench source that takes the fixture's reference current back out of
* IREF during the ramp, so that IREF rises with VCC (its ramp is set below)
iramp iref vcc dc 0 pwl(0 0 100n 0)

.control
* VGN is the trim DAC's gate line, whose charging sets the power-up time
save v(ifp) v(ifn) v(xdut.xcore.xdac_vgn)
let ramp = 100n
let record = 650n
let period = 1/1.22e9
let dt = period/40

* ramp VCC, VDIG and the high trim bits from 0 over 100 ns
* ngspice reads $name[dc] as an index into a variable, so each source is named
* on its own line rather than in a loop
let level = @vcc[dc]
alter @vcc[pwl] = [ 0 0 $&ramp $&level ]
let level = @vdig[dc]
alter @vdig[pwl] = [ 0 0 $&ramp $&level ]
let level = @vt5[dc]
alter @vt5[pwl] = [ 0 0 $&ramp $&level ]
let level = @vt4[dc]
alter @vt4[pwl] = [ 0 0 $&ramp $&level ]
let level = @vt3[dc]
alter @vt3[pwl] = [ 0 0 $&ramp $&level ]
let level = @vt2[dc]
alter @vt2[pwl] = [ 0 0 $&ramp $&level ]
let level = @vt1[dc]
alter @vt1[pwl] = [ 0 0 $&ramp $&level ]
let level = @vt0[dc]
alter @vt0[pwl] = [ 0 0 $&ramp $&level ]

* read the reference current, which does not depend on the supply
op
let iref_end = @biref[i]
alter @iramp[pwl] = [ 0 $&iref_end $&ramp 0 ]
destroy all

echo "powerup: transient of $&record s"
tran $&dt $&record 0 $&dt
linearize v(ifp) v(ifn) v(xdut.xcore.xdac_vgn)

* mean over one LO period, placed at the middle of its period
let n = length(time)
let dm_int = integ(v(ifp) - v(ifn))
let cm_int = integ((v(ifp) + v(ifn))/2)
let vgn_int = integ(v(xdut.xcore.xdac_vgn))
let dm = (dm_int[40, n - 1] - dm_int[0, n - 41])/period
let cm = (cm_int[40, n - 1] - cm_int[0, n - 41])/period
let vgn = (vgn_int[40, n - 1] - vgn_int[0, n - 41])/period
let tm = time[40, n - 1] - period/2
let m = length(tm)
let index = vector(m)

* final values over the last 8 periods, drift against 8 periods 40 earlier
let dm_end = mean(dm[m - 320, m - 1])
let cm_end = mean(cm[m - 320, m - 1])
let vgn_end = mean(vgn[m - 320, m - 1])
let dm_drift = abs(dm_end - mean(dm[m - 1920, m - 1601]))
let cm_drift = abs(cm_end - mean(cm[m - 1920, m - 1601]))

* last sample outside either band
let outside = (abs(dm - dm_end) gt 0.5m) + (abs(cm - cm_end) gt 5m)
let last = vecmax((outside gt 0)*index)
let settle_ns = (tm[last] + dt - ramp)*1e9
let room = m - 1920 - last

* DAC gate line at 90 % of its final value
let below = vgn lt 0.9*vgn_end
let vgn_last = vecmax(below*index)
let vgn_ns = (tm[vgn_last] + dt - ramp)*1e9

let dm_end_mv = 1e3*dm_end
let dm_drift_mv = 1e3*dm_drift
let cm_drift_mv = 1e3*cm_drift
echo "if_offset_final_mv = $&dm_end_mv"
echo "if_cm_final_v = $&cm_end"
echo "if_offset_drift_mv = $&dm_drift_mv"
echo "if_cm_drift_mv = $&cm_drift_mv"
echo "dac_gate_final_v = $&vgn_end"
echo "dac_gate_90pct_ns = $&vgn_ns"

* The figure is printed only when the record ends settled, so that a short
* record leaves it missing rather than wrong.
if dm_drift_mv lt 0.05 & cm_drift_mv lt 0.5 & room gt 0
  echo "powerup_settle_ns = $&settle_ns"
else
  echo "powerup: not settled within the record (settling $&settle_ns ns, drift $&dm_drift_mv and $&cm_drift_mv mV)"
end
.endc

.end
