Core conversion with bench stand-ins for the limiter and bias

* estimated wire loads
.include ../../spice/wires/if_buffer.spice

.param rf_dc = {vdd - 1.2}

* supplies, with the core's own current sense
vvcc vcc 0 {vdd}
vsense vcc vcc_core 0
vvdig vdig 0 {vdig}

* VBN from a unit diode with a base-current helper
BIREF vcc iref I = 50u*((temper+273.15)/300.15)*(7.0/rsh_rsil)/(1+3.1e-3*(temper-27)+0.3e-6*(temper-27)*(temper-27))
xqref iref vbn eref 0 npn13G2 Nx=1
xrref eref 0 0 rsil w=0.5u l=72u m=1 b=0
xqhelp vcc iref vbn 0 npn13G2 Nx=1
rhelp vbn 0 20k

* bias sinks for the bleed mirror and the DAC master
BIBP ibp 0 I = 50u*((temper+273.15)/300.15)*(7.0/rsh_rsil)/(1+3.1e-3*(temper-27)+0.3e-6*(temper-27)*(temper-27))
BIBD ibd 0 I = 12.8u*((temper+273.15)/300.15)*(7.0/rsh_rsil)/(1+3.1e-3*(temper-27)+0.3e-6*(temper-27)*(temper-27))

* LO node: 1.220 GHz sine of peak 1.9 x 2Vt through 200 ohm, centred on the RF-side DC
vcm cm 0 {rf_dc}
blo loe cm V = 1.9 * 2 * 8.617333e-5 * (temper + 273.15) * sin(2 * pi * 1.220e9 * time)
rlo loe lo 200

* RF: -60 dBm tone at 2.441 GHz from a floating 100 ohm source, 2 kohm centre taps
vrf rfsp rfsn dc 0 sin(0 0.894m 2.441g)
rsrcp rfsp rfp 50
rsrcn rfsn rfn 50
rctp rfp cm 2k
rctn rfn cm 2k

* trim at the middle code 100000
vt5 t5 0 {vdig}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

xcore vcc_core 0 vdig lo rfp rfn outp outn vbn ibp ibd t5 t4 t3 t2 t1 t0 core
xbuf vcc 0 outp outn ifp ifn vbn if_buffer
xwires_buf ifp ifn 0 wires_if_buffer

* baseband filter input
rload ifp ifn 10k
cloadp ifp 0 2p
cloadn ifn 0 2p

.control
save v(ifp) v(ifn) v(rfp) v(rfn) i(vsense)

* Hold the step to 10 ps because 20 ps reads the gain 0.2 dB low against a 5 ps run.
tran 5p 1.2u 0.2u 10p

* resample the 1 us window on a uniform grid
linearize
let points = length(time) - 1
let t = time[0, points - 1]
let if_diff = v(ifp)[0, points - 1] - v(ifn)[0, points - 1]
let rf_diff = v(rfp)[0, points - 1] - v(rfn)[0, points - 1]

* coherent Fourier at 1 MHz and 2.441 GHz
let if_cos = 2 * mean(if_diff * cos(2 * pi * 1e6 * t))
let if_sin = 2 * mean(if_diff * sin(2 * pi * 1e6 * t))
let rf_cos = 2 * mean(rf_diff * cos(2 * pi * 2.441e9 * t))
let rf_sin = 2 * mean(rf_diff * sin(2 * pi * 2.441e9 * t))
let if_mv = 1e3 * sqrt(if_cos^2 + if_sin^2)
let rf_mv = 1e3 * sqrt(rf_cos^2 + rf_sin^2)
let gain_db = 20 * log10(if_mv / rf_mv)
let core_ma = 1e3 * mean(i(vsense)[0, points - 1])
let if_offset_mv = 1e3 * mean(if_diff)
echo "if_mv = $&if_mv"
echo "rf_mv = $&rf_mv"
echo "if_offset_mv = $&if_offset_mv"
echo "gain_db = $&gain_db"
echo "core_ma = $&core_ma"
.endc

.end
