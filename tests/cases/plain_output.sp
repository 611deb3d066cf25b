* A three-state output that is 3 fF to ground and 2 fF to the supply, for charge over swing
.subckt isochron_plain_output Z A TE_B VDD VSS
c1 Z VSS 3f
c2 Z VDD 2f
.ends
