* LO limiter wire loads, estimated

* LO: 150 um of Metal2 to the core plus the spine over the 12 x 8 array
* RFB: 150 um to the centre taps
.subckt wires_lo_limiter LO RFB VSS
clo LO VSS 45f
crfb RFB VSS 20f
.ends
