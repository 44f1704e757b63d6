* The cells of bench charge_nominal
* core
.subckt core a b c
x1 a b c vss npn13g2 nx=1
.ends
