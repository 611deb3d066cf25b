[[corner]]
name = "ss_1p08V_125C"
mos = "mos_ss"
vdd = 1.08
temp = 125
rc = "high"
role = "reference"
