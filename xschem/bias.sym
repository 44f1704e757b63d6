v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
B 4 -60 -80 60 80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VCC dir=inout}
L 4 -80 -60 -60 -60 {}
T {VCC} -55 -66 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VSS dir=inout}
L 4 -80 -40 -60 -40 {}
T {VSS} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IREF dir=in}
L 4 -80 -20 -60 -20 {}
T {IREF} -55 -26 0 0 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=VBN dir=out}
L 4 60 -60 80 -60 {}
T {VBN} 55 -66 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=IBP dir=inout}
L 4 60 -40 80 -40 {}
T {IBP} 55 -46 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=IBD dir=inout}
L 4 60 -20 80 -20 {}
T {IBD} 55 -26 0 1 0.15 0.15 {}
T {@symname} -50 -100 0 0 0.2 0.2 {}
T {@name} -50 85 0 0 0.2 0.2 {}
