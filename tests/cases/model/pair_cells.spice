* pair devices of a small core

.subckt tails vss vbn taila
X1 taila VBN emitter VSS npn13g2 nx=10
.ends tails

.subckt core VCC VSS LO RFP RFN OUTP OUTN VBN
X322 OUTN RFP taila VSS npn13g2 nx=1
XQA_lo_0 OUTP LO taila VSS npn13G2 Nx=1
X346 OUTN LO
+ tailb VSS npn13g2 nx=1
X370 OUTP RFN tailb VSS npn13g2 nx=1
X419 taila VBN emitter VSS npn13g2 nx=10
X500 OUTP LO VSS VSS sg13_hv_nmos w=1u l=1u
* X501 OUTP LO taila VSS npn13g2 nx=1
.ends core

.subckt if_buffer OUTP OUTN IFP IFN
X1 OUTP LO e1 VSS npn13g2 nx=1
.ends if_buffer
