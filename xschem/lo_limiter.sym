v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
B 4 -60 -90 60 90 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=VCC dir=inout}
L 4 -80 -70 -60 -70 {}
T {VCC} -55 -76 0 0 0.15 0.15 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=VSS dir=inout}
L 4 -80 -50 -60 -50 {}
T {VSS} -55 -56 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=LOP dir=in}
L 4 -80 -30 -60 -30 {}
T {LOP} -55 -36 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=LON dir=in}
L 4 -80 -10 -60 -10 {}
T {LON} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VBN dir=in}
L 4 -80 10 -60 10 {}
T {VBN} -55 4 0 0 0.15 0.15 {}
B 5 77.5 -72.5 82.5 -67.5 {name=LO dir=out}
L 4 60 -70 80 -70 {}
T {LO} 55 -76 0 1 0.15 0.15 {}
B 5 77.5 -52.5 82.5 -47.5 {name=RFB dir=out}
L 4 60 -50 80 -50 {}
T {RFB} 55 -56 0 1 0.15 0.15 {}
B 5 77.5 -32.5 82.5 -27.5 {name=LOB dir=out}
L 4 60 -30 80 -30 {}
T {LOB} 55 -36 0 1 0.15 0.15 {}
T {@symname} -50 -110 0 0 0.2 0.2 {}
T {@name} -50 95 0 0 0.2 0.2 {}
