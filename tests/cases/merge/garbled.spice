* units, cut short
.subckt units D G S VSS
X1 D G S VSS sg13_hv_nmos ad=2.38p pd=14.68u as=2.38p ps=14.68u w=7u l=4u pre_layout=0
X2 D G S VSS sg13_hv_nmos ad=2.38p pd=14.68u as=2.38p ps=14.68u w=seven l=4u pre_layout=0
.ends units
