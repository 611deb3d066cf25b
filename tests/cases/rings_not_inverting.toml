# A NAND ring whose fourth stage has B tied low, so its output stays high

[[ring]]
name = "stuck"
stages = [
  { cell = "sg13g2_nand2_1", pin = "A", tied = { B = 1 } },
  { cell = "sg13g2_nand2_1", pin = "A", tied = { B = 1 } },
  { cell = "sg13g2_nand2_1", pin = "A", tied = { B = 1 } },
  { cell = "sg13g2_nand2_1", pin = "A", tied = { B = 0 } },
  { cell = "sg13g2_nand2_1", pin = "A", tied = { B = 1 } },
  { cell = "sg13g2_nand2_1", pin = "A", tied = { B = 1 } },
  { cell = "sg13g2_nand2_1", pin = "A", tied = { B = 1 } },
  { cell = "sg13g2_nand2_1", pin = "A", tied = { B = 1 } },
  { cell = "sg13g2_nand2_1", pin = "A", tied = { B = 1 } },
  { cell = "sg13g2_nand2_1", pin = "A", tied = { B = 1 } },
  { cell = "sg13g2_nand2_1", pin = "A", tied = { B = 1 } },
]
