* Synthetic trimmed output stage

.subckt synthetic_ip vcc ifp ifn

* loads with a temperature coefficient, so the offset drifts
rp vcc ifp 1k tc1=1e-3
rn vcc ifn 1k tc1=1e-3
cp ifp 0 2p
cn ifn 0 2p

* bias, offset and supply dependence
ip ifp 0 dc 0.5m
in ifn 0 dc {0.5m + 32*1.6u + offset_ua*1u}
bsupply ifn 0 I = 2u*(v(vcc)-2.7)
xdac ifp synthetic_dac

* LO ripple, which must average out over whole periods
ilo ifp ifn dc 0 sin(0 50u 1.22e9)

.ends synthetic_ip
