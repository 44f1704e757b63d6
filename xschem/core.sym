v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -180 40 170 {}
L 4 -60 -170 -40 -170 {}
B 5 -62.5 -172.5 -57.5 -167.5 {name=VCC dir=inout}
T {VCC} -35 -176 0 0 0.15 0.15 {}
L 4 -60 -150 -40 -150 {}
B 5 -62.5 -152.5 -57.5 -147.5 {name=VSS dir=inout}
T {VSS} -35 -156 0 0 0.15 0.15 {}
L 4 -60 -130 -40 -130 {}
B 5 -62.5 -132.5 -57.5 -127.5 {name=VDIG dir=inout}
T {VDIG} -35 -136 0 0 0.15 0.15 {}
L 4 -60 -110 -40 -110 {}
B 5 -62.5 -112.5 -57.5 -107.5 {name=LO dir=in}
T {LO} -35 -116 0 0 0.15 0.15 {}
L 4 -60 -90 -40 -90 {}
B 5 -62.5 -92.5 -57.5 -87.5 {name=RFP dir=in}
T {RFP} -35 -96 0 0 0.15 0.15 {}
L 4 -60 -70 -40 -70 {}
B 5 -62.5 -72.5 -57.5 -67.5 {name=RFN dir=in}
T {RFN} -35 -76 0 0 0.15 0.15 {}
L 4 -60 -50 -40 -50 {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=OUTP dir=out}
T {OUTP} -35 -56 0 0 0.15 0.15 {}
L 4 -60 -30 -40 -30 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=OUTN dir=out}
T {OUTN} -35 -36 0 0 0.15 0.15 {}
L 4 -60 -10 -40 -10 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=VBN dir=in}
T {VBN} -35 -16 0 0 0.15 0.15 {}
L 4 -60 10 -40 10 {}
B 5 -62.5 7.5 -57.5 12.5 {name=IBP dir=inout}
T {IBP} -35 4 0 0 0.15 0.15 {}
L 4 -60 30 -40 30 {}
B 5 -62.5 27.5 -57.5 32.5 {name=IBD dir=inout}
T {IBD} -35 24 0 0 0.15 0.15 {}
L 4 -60 50 -40 50 {}
B 5 -62.5 47.5 -57.5 52.5 {name=TRIM5 dir=in}
T {TRIM5} -35 44 0 0 0.15 0.15 {}
L 4 -60 70 -40 70 {}
B 5 -62.5 67.5 -57.5 72.5 {name=TRIM4 dir=in}
T {TRIM4} -35 64 0 0 0.15 0.15 {}
L 4 -60 90 -40 90 {}
B 5 -62.5 87.5 -57.5 92.5 {name=TRIM3 dir=in}
T {TRIM3} -35 84 0 0 0.15 0.15 {}
L 4 -60 110 -40 110 {}
B 5 -62.5 107.5 -57.5 112.5 {name=TRIM2 dir=in}
T {TRIM2} -35 104 0 0 0.15 0.15 {}
L 4 -60 130 -40 130 {}
B 5 -62.5 127.5 -57.5 132.5 {name=TRIM1 dir=in}
T {TRIM1} -35 124 0 0 0.15 0.15 {}
L 4 -60 150 -40 150 {}
B 5 -62.5 147.5 -57.5 152.5 {name=TRIM0 dir=in}
T {TRIM0} -35 144 0 0 0.15 0.15 {}
T {@symname} -35 -200 0 0 0.2 0.2 {}
T {@name} -35 175 0 0 0.2 0.2 {}
