[[corner]]
name = "ss_near_within"
mos = "mos_ss"
vdd = 1.0809
temp = 125.4
rc = "high"
role = "new"
