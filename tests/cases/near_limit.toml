[[corner]]
name = "ss_near_limit"
mos = "mos_ss"
vdd = 1.081
temp = 125.5
rc = "high"
role = "new"
