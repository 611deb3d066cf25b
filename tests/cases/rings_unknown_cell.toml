# A ring with a cell that the kit does not hold

[[ring]]
name = "strange"
stages = [
  { cell = "sg13g2_inv_1", pin = "A" },
  { cell = "sg13g2_inv_1", pin = "A" },
  { cell = "sg13g2_inv_1", pin = "A" },
  { cell = "sg13g2_inv_1", pin = "A" },
  { cell = "sg13g2_nand9_1", pin = "A" },
  { cell = "sg13g2_inv_1", pin = "A" },
  { cell = "sg13g2_inv_1", pin = "A" },
  { cell = "sg13g2_inv_1", pin = "A" },
  { cell = "sg13g2_inv_1", pin = "A" },
  { cell = "sg13g2_inv_1", pin = "A" },
  { cell = "sg13g2_inv_1", pin = "A" },
]
