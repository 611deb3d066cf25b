* An NMOS gate (w=6u) as a cell input: little load while the pin is below threshold, the whole channel above it
.subckt isochron_nmos_gate A VDD VSS
XN0 VSS A VSS VSS sg13_lv_nmos w=6u l=130n ng=1 m=1
.ends
