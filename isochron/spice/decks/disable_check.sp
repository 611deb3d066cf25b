* isochron disable check: {device} of {cell} {output} at {corner}
.lib "{corner_lib}" {mos}
.include "{netlist}"
.temp {temp}
.option {options}

vvdd vdd 0 {vdd}
vvss vss 0 0
{sources}
xdut {ports} {cell}
{output_network}
.save {saves}
.end
