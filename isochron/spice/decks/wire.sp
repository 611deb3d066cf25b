* isochron wire bench: {driver} into {load_name} at {corner}
.lib "{corner_lib}" {mos}
.include "{netlist}"
.temp {temp}
.option {options}

vvdd vdd 0 {vdd}
vvss vss 0 0
vin in 0 pwl(0 0 1 0)
xdrv {ports} {driver}
{load}
.save {saves}
.end
