* Synthetic header, offset 12.5 uA
.option seed=1
.temp 27
.param vdd=2.7
.param vdig=1.2
.param offset_ua=12.5
