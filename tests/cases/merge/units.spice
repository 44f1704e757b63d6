* units, extracted by Magic
.subckt units D G S VSS
X0 VSS VSS VSS VSS sg13_hv_nmos ad=2.38p pd=14.68u as=2.38p ps=14.68u w=7u l=4u pre_layout=0
X1 D G S VSS sg13_hv_nmos ad=2.38p pd=14.68u as=2.38p ps=14.68u w=7u l=4u pre_layout=0
X2 S G D VSS sg13_hv_nmos ad=2.38p pd=14.68u as=2.38p ps=14.68u w=7u l=4u pre_layout=0
X3 D G S VSS sg13_hv_nmos ad=2.38p pd=14.68u as=2.38p ps=14.68u w=7u l=4u pre_layout=0
X4 D G S VSS sg13_hv_nmos ad=1p pd=8u as=1p ps=8u w=7u l=0.45u pre_layout=0
X5 D G VSS VSS npn13g2 nx=1
X6 D G VSS VSS npn13g2 nx=1
X7 VSS VSS VSS VSS npn13g2 nx=1
X8 D S VSS rsil l=18u w=5u
X9 VSS VSS VSS rsil l=18u w=5u
Cw0 D S 1.5e-16
.ends units
