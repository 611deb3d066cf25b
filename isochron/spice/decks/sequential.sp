* isochron sequential bench: {cell} at {corner}
* Preamble of every run, in seconds: RESET_B low until preamble_release, a clock edge at
* preamble_clock (falling again at preamble_clock_fall) that loads the opposite of the value to be
* captured, the data moved to its starting level at preamble_data, and the measured edges no sooner
* than preamble_end, later by preamble_settle seconds a farad of load, so that a heavy load has
* reached its rail. Preamble edges take preamble_edge whatever slew is measured.
.param preamble_edge=20e-12 preamble_release=100e-12 preamble_clock=400e-12 preamble_clock_fall=900e-12
.param preamble_data=1.1e-9 preamble_end=1.8e-9 preamble_settle=1.5e4
.lib "{corner_lib}" {mos}
.include "{netlist}"
.temp {temp}
.option {options}

vvdd vdd 0 {vdd}
vvss vss 0 0
{sources}
xdut {ports} {cell}
{loads}
.save {saves}
.end
