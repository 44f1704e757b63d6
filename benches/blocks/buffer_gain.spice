IF buffer gain into the baseband filter input

* estimated wire loads
.include ../../spice/wires/if_buffer.spice

.param vin_dc = {vdd - 1.0}

* supply, with the buffer's own current sense
vvcc vcc 0 {vdd}
vsense vcc vcc_buf 0

* VBN from a unit diode with a base-current helper
BIREF vcc iref I = 50u*((temper+273.15)/300.15)*(7.0/rsh_rsil)/(1+3.1e-3*(temper-27)+0.3e-6*(temper-27)*(temper-27))
xqref iref vbn eref 0 npn13G2 Nx=1
xrref eref 0 0 rsil w=0.5u l=72u m=1 b=0
xqhelp vcc iref vbn 0 npn13G2 Nx=1
rhelp vbn 0 20k

* core outputs, 1 kohm source per side
vinp sp 0 dc {vin_dc} ac 0.5
vinn sn 0 dc {vin_dc} ac 0.5 180
rsp sp inp 1k
rsn sn inn 1k

xbuf vcc_buf 0 inp inn ifp ifn vbn if_buffer
xwires_buf ifp ifn 0 wires_if_buffer

* baseband filter input
rload ifp ifn 10k
cloadp ifp 0 2p
cloadn ifn 0 2p

.control
save v(inp) v(inn) v(ifp) v(ifn) i(vsense)
op
let buffer_ma = i(vsense) * 1e3
let out_dc = (v(ifp) + v(ifn)) / 2
echo "buffer_ma = $&buffer_ma"
echo "out_dc_v = $&out_dc"

ac lin 1 1meg 1meg
let gain = db((v(ifp) - v(ifn)) / (v(inp) - v(inn)))
let gain_db = real(gain)
echo "gain_db = $&gain_db"
.endc

.end
