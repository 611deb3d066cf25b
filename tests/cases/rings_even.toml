# A ring of ten inverters, which settles instead of oscillating

[[ring]]
name = "even"
stages = [
  { cell = "sg13g2_inv_1", pin = "A" },
  { cell = "sg13g2_inv_1", pin = "A" },
  { cell = "sg13g2_inv_1", pin = "A" },
  { cell = "sg13g2_inv_1", pin = "A" },
  { cell = "sg13g2_inv_1", pin = "A" },
  { cell = "sg13g2_inv_1", pin = "A" },
  { cell = "sg13g2_inv_1", pin = "A" },
  { cell = "sg13g2_inv_1", pin = "A" },
  { cell = "sg13g2_inv_1", pin = "A" },
  { cell = "sg13g2_inv_1", pin = "A" },
]
