* corner ss: slow_1p08V_125C
.lib cornerMOSlv.lib mos_ss
.param vdd=1.08
.temp 125
