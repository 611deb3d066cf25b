* isochron timed path: {path} of {library} at {corner}
.lib "{corner_lib}" {mos}
.include "{netlist}"
.temp {temp}
.option {options}

vvdd vdd 0 {vdd}
vvss vss 0 0
vramp ramp 0 pwl(0 0 1 0)
{instances}
{loads}
{pulls}
.save {saves}
.end
