* Synthetic header, offset drawn from the seed
.option seed=11
.temp 27
.param vdd=2.7
.param vdig=1.2
.param offset_ua=agauss(0, 10, 1)
