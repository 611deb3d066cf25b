* isochron three-state output capacitance: {driver} into {cell} {output} at {corner}
.lib "{corner_lib}" {mos}
.include "{netlist}"
{extra}
.temp {temp}
.option {options}

vvdd vdd 0 {vdd}
vvss vss 0 0
vdrive drive 0 pwl(0 0 1 0)
xdriver pin drive vdd vss {driver}
vsense pin {output_node} 0
{sources}
xdut {ports} {cell}
.save v(pin) v({output_node}) i(vsense)
.end
