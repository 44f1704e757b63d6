Priham core alone: trim DAC full-scale step at DC

.param rf_dc = {vdd - 1.2}

* supplies
vvcc vcc 0 {vdd}
vvdig vdig 0 {vdig}

* VBN from a unit diode with a base-current helper, as the bias block does
BIREF vcc iref I = 50u*((temper+273.15)/300.15)*(7.0/rsh_rsil)/(1+3.1e-3*(temper-27)+0.3e-6*(temper-27)*(temper-27))
xqref iref vbn eref 0 npn13G2 Nx=1
xrref eref 0 0 rsil w=0.5u l=72u m=1 b=0
xqhelp vcc iref vbn 0 npn13G2 Nx=1
rhelp vbn 0 20k

* bias sinks for the bleed mirror and the DAC master, PTAT over rsil
BIBP ibp 0 I = 50u*((temper+273.15)/300.15)*(7.0/rsh_rsil)/(1+3.1e-3*(temper-27)+0.3e-6*(temper-27)*(temper-27))
BIBD ibd 0 I = 12.8u*((temper+273.15)/300.15)*(7.0/rsh_rsil)/(1+3.1e-3*(temper-27)+0.3e-6*(temper-27)*(temper-27))

* RF port terminated, LO node held at the RF-side DC
vcm cm 0 {rf_dc}
rctp rfp cm 2k
rctn rfn cm 2k
rsrc rfp rfn 100
rlo lo cm 200

* trim codes 111111 and 000000 at sweep points 0 and 1
vcode code 0 0
bt5 t5 0 V = v(code) < 0.5 ? {vdig} : 0
bt4 t4 0 V = v(code) < 0.5 ? {vdig} : 0
bt3 t3 0 V = v(code) < 0.5 ? {vdig} : 0
bt2 t2 0 V = v(code) < 0.5 ? {vdig} : 0
bt1 t1 0 V = v(code) < 0.5 ? {vdig} : 0
bt0 t0 0 V = v(code) < 0.5 ? {vdig} : 0

xcore vcc 0 vdig lo rfp rfn outp outn vbn ibp ibd t5 t4 t3 t2 t1 t0 core

* IF buffer gates
coutp outp 0 0.3p
coutn outn 0 0.3p

.control
save v(outp) v(outn)
dc vcode 0 1 1
* a higher code lowers the offset
let offset = (v(outp) - v(outn)) * 1e3
let full_scale_mv = (offset[1] - offset[0]) / 2
let lsb_mv = (offset[1] - offset[0]) / 63
echo "full_scale_mv = $&full_scale_mv"
echo "lsb_mv = $&lsb_mv"
.endc

.end
