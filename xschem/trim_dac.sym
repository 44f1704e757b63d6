v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -130 40 120 {}
L 4 -60 -120 -40 -120 {}
B 5 -62.5 -122.5 -57.5 -117.5 {name=VCC dir=inout}
T {VCC} -35 -126 0 0 0.15 0.15 {}
L 4 -60 -100 -40 -100 {}
B 5 -62.5 -102.5 -57.5 -97.5 {name=VSS dir=inout}
T {VSS} -35 -106 0 0 0.15 0.15 {}
L 4 -60 -80 -40 -80 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=VDIG dir=inout}
T {VDIG} -35 -86 0 0 0.15 0.15 {}
L 4 -60 -60 -40 -60 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=OUTP dir=inout}
T {OUTP} -35 -66 0 0 0.15 0.15 {}
L 4 -60 -40 -40 -40 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=OUTN dir=inout}
T {OUTN} -35 -46 0 0 0.15 0.15 {}
L 4 -60 -20 -40 -20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=IBD dir=inout}
T {IBD} -35 -26 0 0 0.15 0.15 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=TRIM5 dir=in}
T {TRIM5} -35 -6 0 0 0.15 0.15 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=TRIM4 dir=in}
T {TRIM4} -35 14 0 0 0.15 0.15 {}
L 4 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=TRIM3 dir=in}
T {TRIM3} -35 34 0 0 0.15 0.15 {}
L 4 -60 60 -40 60 {}
B 5 -62.5 57.5 -57.5 62.5 {name=TRIM2 dir=in}
T {TRIM2} -35 54 0 0 0.15 0.15 {}
L 4 -60 80 -40 80 {}
B 5 -62.5 77.5 -57.5 82.5 {name=TRIM1 dir=in}
T {TRIM1} -35 74 0 0 0.15 0.15 {}
L 4 -60 100 -40 100 {}
B 5 -62.5 97.5 -57.5 102.5 {name=TRIM0 dir=in}
T {TRIM0} -35 94 0 0 0.15 0.15 {}
T {@symname} -35 -150 0 0 0.2 0.2 {}
T {@name} -35 125 0 0 0.2 0.2 {}
