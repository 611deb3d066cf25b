* isochron pin capacitance bench: {driver} into {load_name} at {corner}
.lib "{corner_lib}" {mos}
.include "{netlist}"
{extra}
.temp {temp}
.option {options}

vvdd vdd 0 {vdd}
vvss vss 0 0
vdrive drive 0 pwl(0 0 1 0)
xdriver pin drive vdd vss {driver}
{sources}
{load}
.save v(pin)
.end
