[[corner]]
name = "xx_1p20V_25C"
mos = "mos_xx"
vdd = 1.20
temp = 40
rc = "nominal"
role = "new"
