Trim DAC steps at DC through the core and IF buffer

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

* RF port terminated, LO node held at the RF-side DC
vcm cm 0 {rf_dc}
rctp rfp cm 2k
rctn rfn cm 2k
rsrc rfp rfn 100
rlo lo cm 200

* trim codes 111111, 000000, 100000, 011111 at sweep points 0 to 3
vcode code 0 0
bt5 t5 0 V = (v(code) < 0.5 || (v(code) > 1.5 && v(code) < 2.5)) ? {vdig} : 0
bt4 t4 0 V = (v(code) < 0.5 || v(code) > 2.5) ? {vdig} : 0
bt3 t3 0 V = (v(code) < 0.5 || v(code) > 2.5) ? {vdig} : 0
bt2 t2 0 V = (v(code) < 0.5 || v(code) > 2.5) ? {vdig} : 0
bt1 t1 0 V = (v(code) < 0.5 || v(code) > 2.5) ? {vdig} : 0
bt0 t0 0 V = (v(code) < 0.5 || v(code) > 2.5) ? {vdig} : 0

xcore vcc_core 0 vdig lo rfp rfn outp outn vbn ibp ibd t5 t4 t3 t2 t1 t0 core
xbuf vcc 0 outp outn ifp ifn vbn if_buffer
xwires_buf ifp ifn 0 wires_if_buffer

* baseband filter input
rload ifp ifn 10k
cloadp ifp 0 2p
cloadn ifn 0 2p

.control
save v(ifp) v(ifn) v(outp) v(outn) i(vsense) v(xcore.taila) v(xcore.tailb) v(xcore.xdac.ds0) v(xcore.xdac.ds1) v(xcore.xdac.ds2) v(xcore.xdac.ds3) v(xcore.xdac.ds4) v(xcore.xdac.ds5)
dc vcode 0 3 1

* offsets and steps
let offset = (v(ifp) - v(ifn)) * 1e3
let full_scale_mv = (offset[0] - offset[1]) / 2
let lsb_mv = (offset[0] - offset[1]) / 63
let mid_step_mv = offset[2] - offset[3]
let mid_offset_mv = offset[2]
echo "full_scale_mv = $&full_scale_mv"
echo "lsb_mv = $&lsb_mv"
echo "mid_step_mv = $&mid_step_mv"
echo "mid_offset_mv = $&mid_offset_mv"

* lowest unit drain over the four codes
let vds = vecmin(v(xcore.xdac.ds0))
let vds = vds + (vecmin(v(xcore.xdac.ds1)) lt vds) * (vecmin(v(xcore.xdac.ds1)) - vds)
let vds = vds + (vecmin(v(xcore.xdac.ds2)) lt vds) * (vecmin(v(xcore.xdac.ds2)) - vds)
let vds = vds + (vecmin(v(xcore.xdac.ds3)) lt vds) * (vecmin(v(xcore.xdac.ds3)) - vds)
let vds = vds + (vecmin(v(xcore.xdac.ds4)) lt vds) * (vecmin(v(xcore.xdac.ds4)) - vds)
let vds = vds + (vecmin(v(xcore.xdac.ds5)) lt vds) * (vecmin(v(xcore.xdac.ds5)) - vds)
echo "dac_drain_min_v = $&vds"

* operating point at the middle code
let core_ma = i(vsense)[2] * 1e3
let out_cm_v = (v(outp)[2] + v(outn)[2]) / 2
let tail_v = (v(xcore.taila)[2] + v(xcore.tailb)[2]) / 2
echo "core_ma = $&core_ma"
echo "out_cm_v = $&out_cm_v"
echo "tail_v = $&tail_v"
.endc

.end
