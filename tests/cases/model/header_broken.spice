* a header whose model library is missing
.include no_such_models.lib
.temp 27
.param vdd=2.7
.param vdig=1.2
