* Core wire loads, estimated

* RF inputs: pad side to the array, 120 um each
* outputs: array to the loads and the buffer, 100 um each
.subckt wires_core RFP RFN OUTP OUTN VSS
crfp RFP VSS 25f
crfn RFN VSS 25f
coutp OUTP VSS 30f
coutn OUTN VSS 30f
.ends
