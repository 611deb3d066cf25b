[[corner]]
name = "ss_1p08V_150C"
mos = "mos_ss"
vdd = "1.08"
temp = 150
rc = "high"
role = "new"
