* two HBTs below two levels of hierarchy
.subckt pair c1 c2 b e vss
xq1 c1 b e vss npn13G2 Nx=1
xq2 c2 b
+ e vss npn13G2 Nx=1
.ends
.subckt block out1 out2 in vss
xp out1 out2 in tail vss pair
rt tail vss 1k
.ends
