* isochron driver stage: {driver} at {corner}
.lib "{corner_lib}" {mos}
.include "{netlist}"
.temp {temp}
.option {options}

vvdd vdd 0 {vdd}
vvss vss 0 0
vramp ramp 0 pwl(0 0 1n 0)
xdriver edge ramp vdd vss {driver}
ck edge 0 10f
.save v(edge)
.end
