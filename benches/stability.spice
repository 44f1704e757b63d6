* Priham bias: helper loop stability and power-up

* supply, ramped for the power-up run
VCC vcc 0 dc {vdd} pwl(0 0 200n {vdd})
BIREF vcc iref I = 50u*((temper+273.15)/300.15)*(7.0/rsh_rsil)/(1+3.1e-3*(temper-27)+0.3e-6*(temper-27)*(temper-27))

xbias vcc 0 iref vbn ibp ibd bias

* outputs into their rough DC levels in the loads and the DAC
VIBP ibpdc 0 {vdd-0.9}
RIBP ibpdc ibp 1k
VIBD ibddc 0 {vdd-0.9}
RIBD ibddc ibd 1k

* VBN load: every npn sink of the IP, 138 units of 50 uA
VCOL col 0 1.5
xtail1 col vbn et1 0 npn13G2 Nx=10
xrtail1 et1 0 0 rsil w=5e-6 l=72e-6
xtail2 col vbn et2 0 npn13G2 Nx=10
xrtail2 et2 0 0 rsil w=5e-6 l=72e-6
xtail3 col vbn et3 0 npn13G2 Nx=10
xrtail3 et3 0 0 rsil w=5e-6 l=72e-6
xtail4 col vbn et4 0 npn13G2 Nx=10
xrtail4 et4 0 0 rsil w=5e-6 l=72e-6
xtail5 col vbn et5 0 npn13G2 Nx=10
xrtail5 et5 0 0 rsil w=5e-6 l=72e-6
xtail6 col vbn et6 0 npn13G2 Nx=10
xrtail6 et6 0 0 rsil w=5e-6 l=72e-6
xlim1 col vbn el1 0 npn13G2 Nx=10
xrlim1 el1 0 0 rsil w=5e-6 l=72e-6
xlim2 col vbn el2 0 npn13G2 Nx=10
xrlim2 el2 0 0 rsil w=5e-6 l=72e-6
xlim3 col vbn el3 0 npn13G2 Nx=10
xrlim3 el3 0 0 rsil w=5e-6 l=72e-6
xlim4 col vbn el4 0 npn13G2 Nx=10
xrlim4 el4 0 0 rsil w=5e-6 l=72e-6
xlim5 col vbn el5 0 npn13G2 Nx=8
xrlim5 el5 0 0 rsil w=4e-6 l=72e-6
xlim6 col vbn el6 0 npn13G2 Nx=8
xrlim6 el6 0 0 rsil w=4e-6 l=72e-6
xlim7 col vbn el7 0 npn13G2 Nx=6
xrlim7 el7 0 0 rsil w=3e-6 l=72e-6
xbuf1 col vbn eb1 0 npn13G2 Nx=8
xrbuf1 eb1 0 0 rsil w=4e-6 l=72e-6
xbuf2 col vbn eb2 0 npn13G2 Nx=8
xrbuf2 eb2 0 0 rsil w=4e-6 l=72e-6

* loop probes: current into the IREF pin and into the reference collector
IPROBEA 0 iref dc 0 ac 0
IPROBEC 0 xbias.ncoll dc 0 ac 0

.control
save vbn iref xbias.ncoll
op
let vrc = v(iref) - v(xbias.ncoll)
let grc = @biref[i] / vrc
let vbn_op = v(vbn)
echo "vbn_v = $&vbn_op"

* loop gain by double injection around the collector resistor
alter IPROBEA acmag=1
ac dec 40 10k 10g
alter IPROBEA acmag=0
alter IPROBEC acmag=1
ac dec 40 10k 10g
let g = op1.grc
let zaa = ac1.v(iref)
let zca = ac1.v(xbias.ncoll)
let zac = ac2.v(iref)
let tvolt = (1 - g*(zaa - zac))/(g*(zaa - zac))
let iret = g*(zaa - zca)
let tcur = iret/(1 - iret)
let loop = (tvolt*tcur - 1)/(tvolt + tcur + 2)
let loopmag = mag(loop)
let loopph = cph(loop)*180/pi
let dcgain = db(loopmag[0])
echo "loop_gain_db = $&dcgain"
meas ac fu when loopmag=1 fall=1
meas ac phu find loopph at=fu
let pm = 180 + phu
let fu_mhz = fu/1e6
echo "phase_margin_deg = $&pm"
echo "unity_gain_mhz = $&fu_mhz"

* power-up: VBN must settle once VCC is up
tran 0.5n 1u
meas tran vbn_end avg v(vbn) from=900n to=1u
let band = 0.99*vbn_end
meas tran tsettle when v(vbn)=band cross=last
let settle_ns = tsettle*1e9
echo "vbn_settle_ns = $&settle_ns"
.endc
.end
