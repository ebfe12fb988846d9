* typ_3p30V_25C without a supply
.temp 25
