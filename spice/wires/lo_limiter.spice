* LO limiter wire loads, estimated

* LO: 150 um of Metal2 to the core (the array's own LO wiring is in the
* extracted core)
* RFB: 150 um to the centre taps
.subckt wires_lo_limiter LO RFB VSS
clo LO VSS 15f
crfb RFB VSS 20f
.ends
