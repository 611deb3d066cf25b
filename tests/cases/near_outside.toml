[[corner]]
name = "ss_near_outside"
mos = "mos_ss"
vdd = 1.0811
temp = 125.6
rc = "high"
role = "new"

[[corner]]
name = "ss_near_voltage"
mos = "mos_ss"
vdd = 1.0809
temp = 125.6
rc = "high"
role = "new"

[[corner]]
name = "ss_near_temperature"
mos = "mos_ss"
vdd = 1.0811
temp = 125.4
rc = "high"
role = "new"
