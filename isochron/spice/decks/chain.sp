* isochron driver chain behind an ideal repeater: {cell} at {corner}
.lib "{corner_lib}" {mos}
.include "{netlist}"
.temp {temp}
.option {options}

vvdd vdd 0 {vdd}
vvss vss 0 0
vramp ramp 0 pwl(0 0 1n 0)
xdriver edge ramp vdd vss {driver}
ck edge 0 {ck}
erepeat {pin} 0 edge 0 1
{sources}
xdut {ports} {cell}
cload {output} 0 {load}
.save v({pin}) v({output})
.end
