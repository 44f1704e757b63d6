* Priham bench fixture
* needs .param vcc_v lo_amp rf_amp rf_freq rf_phase trim_code

* supplies
vcc vcc 0 {vcc_v}
vdig vdig 0 {vdig}

* reference current, PTAT over rsil
biref vcc iref I = 50u*((temper+273.15)/300.15)*(7.0/rsh_rsil)/(1+3.1e-3*(temper-27)+0.3e-6*(temper-27)*(temper-27))

* LO from 100 ohm differential, lo_amp peak EMF per side
vlop lo_ep 0 dc 0 sin(0 {lo_amp} 1.22e9 0 0 0)
vlon lo_en 0 dc 0 sin(0 {lo_amp} 1.22e9 0 0 180)
rlop lo_ep lop 50
rlon lo_en lon 50

* RF from a floating 100 ohm differential source at 290 K
vrf rf_ep rf_en dc 0 ac 1 sin(0 {rf_amp} {rf_freq} 0 0 {rf_phase})
rrfp rf_ep rfp 50 temp=16.85
rrfn rf_en rfn 50 temp=16.85

* trim code, offset binary, through 1 kohm
vt5 t5 0 {vdig*(floor(trim_code/32)-2*floor(trim_code/64))}
vt4 t4 0 {vdig*(floor(trim_code/16)-2*floor(trim_code/32))}
vt3 t3 0 {vdig*(floor(trim_code/8)-2*floor(trim_code/16))}
vt2 t2 0 {vdig*(floor(trim_code/4)-2*floor(trim_code/8))}
vt1 t1 0 {vdig*(floor(trim_code/2)-2*floor(trim_code/4))}
vt0 t0 0 {vdig*(trim_code-2*floor(trim_code/2))}
rt5 t5 trim5 1k
rt4 t4 trim4 1k
rt3 t3 trim3 1k
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k

* baseband filter input
rifl ifp ifn 10k
cifp ifp 0 2p
cifn ifn 0 2p

xdut vcc 0 vdig iref lop lon rfp rfn ifp ifn trim5 trim4 trim3 trim2 trim1 trim0 priham
