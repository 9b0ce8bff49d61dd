* corner ff: fast_1p32V_m40C
.lib cornerMOSlv.lib mos_ff
.param vdd=1.32
.temp -40
