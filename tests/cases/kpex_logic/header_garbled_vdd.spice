* typ_3p30V_25C with a garbled supply
.temp 25
.param vdd=3.3.3
