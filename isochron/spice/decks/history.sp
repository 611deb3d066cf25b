* isochron ring stages from the operating point at {corner}
.lib "{corner_lib}" {mos}
.include "{netlist}"
.temp {temp}
.option {options}

vvdd vdd 0 {vdd}
vvss vss 0 0
{instances}
.save {saves}
.end
