v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -60 40 50 {}
L 4 -60 -50 -40 -50 {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=VCC dir=inout}
T {VCC} -35 -56 0 0 0.15 0.15 {}
L 4 -60 -30 -40 -30 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=VSS dir=inout}
T {VSS} -35 -36 0 0 0.15 0.15 {}
L 4 -60 -10 -40 -10 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=OUTP dir=inout}
T {OUTP} -35 -16 0 0 0.15 0.15 {}
L 4 -60 10 -40 10 {}
B 5 -62.5 7.5 -57.5 12.5 {name=OUTN dir=inout}
T {OUTN} -35 4 0 0 0.15 0.15 {}
L 4 -60 30 -40 30 {}
B 5 -62.5 27.5 -57.5 32.5 {name=IBP dir=inout}
T {IBP} -35 24 0 0 0.15 0.15 {}
T {@symname} -35 -80 0 0 0.2 0.2 {}
T {@name} -35 55 0 0 0.2 0.2 {}
