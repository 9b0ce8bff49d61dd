* corner tt: typ_1p20V_25C
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
.temp 25
