Priham IF output impedance and common mode at the operating point, LO off

.include ../../spice/priham.spice
.param vcc_v={vdd} trim_code=32
.param lo_amp=0.3 rf_amp=0 rf_freq=2.441e9 rf_phase=0
.include ../fixture.spice

* drive an AC current into IFP and out of IFN, an ideal probe
iprobe ifn ifp dc 0 ac 1

* 1 Tohm from every node to ground, a few pA at most. At the zero-bias start
* of the operating point the trim DAC's drains have no other conductance,
* and the default solver then steps through an iterate above the resistors'
* vmax of 9.9 GV, which floods the log with warnings.
.options rshunt=1e12

.control
save v(ifp) v(ifn)

* read the common mode at the operating point, where the LO sources are at zero
op
let ifp_v = v(ifp)
let ifn_v = v(ifn)
let cm_v = 0.5*(ifp_v + ifn_v)
let offset_mv = 1e3*(ifp_v - ifn_v)
echo "ifp_dc_v = $&ifp_v"
echo "ifn_dc_v = $&ifn_v"
echo "if_cm_v = $&cm_v"
echo "if_offset_mv = $&offset_mv"

* silence the RF source, whose AC drive the fixture keeps for .noise
alter @vrf[acmag] = 0

* measure the output impedance with the load, and the buffer's own after
* taking out the fixture's 10 kohm and 2 x 2 pF
setplot const
let zout = 0*vector(6)
let freqs = 0*vector(2)
let freqs[0] = 100e3
let freqs[1] = 1e6
let k = 0
repeat 2
  setplot const
  let f = freqs[k]
  ac lin 1 $&f $&f
  let ztotal = v(ifp) - v(ifn)
  let zbuf = 1/(1/ztotal - (1/10e3 + j(2*pi*frequency*1e-12)))
  let const.zout[3*const.k] = mag(ztotal)
  let const.zout[3*const.k + 1] = real(zbuf)
  let const.zout[3*const.k + 2] = imag(zbuf)
  setplot const
  let k = k + 1
end

* report the buffer's own impedance and the loaded one
let total_100k = zout[0]
let r_100k = zout[1]
let x_100k = zout[2]
let mag_100k = sqrt(r_100k^2 + x_100k^2)
let total_1m = zout[3]
let r_1m = zout[4]
let x_1m = zout[5]
let mag_1m = sqrt(r_1m^2 + x_1m^2)
echo "zout_loaded_100k_ohm = $&total_100k"
echo "zout_r_100k_ohm = $&r_100k"
echo "zout_x_100k_ohm = $&x_100k"
echo "zout_mag_100k_ohm = $&mag_100k"
echo "zout_loaded_1m_ohm = $&total_1m"
echo "zout_r_1m_ohm = $&r_1m"
echo "zout_x_1m_ohm = $&x_1m"
echo "zout_mag_1m_ohm = $&mag_1m"
.endc

.end
