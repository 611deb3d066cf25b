* A plain 3 fF capacitor in place of a cell input, for the pin capacitance fit
.subckt isochron_plain_capacitor A VDD VSS
c1 A VSS 3f
.ends
