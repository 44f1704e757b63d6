* Bias wire loads, estimated

* VBN runs to every sink of the IP, about 600 um in all
.subckt wires_bias VBN IBP IBD VSS
cvbn VBN VSS 80f
cibp IBP VSS 15f
cibd IBD VSS 15f
.ends
