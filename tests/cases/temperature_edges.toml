[[corner]]
name = "tt_1p20V_m40C"
mos = "mos_tt"
vdd = 1.20
temp = -40
rc = "nominal"
role = "new"

[[corner]]
name = "tt_1p20V_125C"
mos = "mos_tt"
vdd = 1.20
temp = 125
rc = "nominal"
role = "new"

[[corner]]
name = "tt_1p20V_m40p1C"
mos = "mos_tt"
vdd = 1.20
temp = -40.1
rc = "nominal"
role = "new"

[[corner]]
name = "tt_1p20V_125p1C"
mos = "mos_tt"
vdd = 1.20
temp = 125.1
rc = "nominal"
role = "new"
