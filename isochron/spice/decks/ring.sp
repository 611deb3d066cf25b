* isochron ring oscillator at {corner}
.lib "{corner_lib}" {mos}
.include "{netlist}"
.temp {temp}
.option {options}

vvdd vdd 0 {vdd}
vvss vss 0 0
{instances}
{ic}
.save {saves}
.end
