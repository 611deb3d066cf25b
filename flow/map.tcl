# Maps the counter's next-state logic with one of our libraries. Paths come from ISOCHRON_*
# environment variables.
yosys read_verilog $::env(ISOCHRON_SOURCE)
yosys synth -top next_state -flatten
yosys abc -liberty $::env(ISOCHRON_LIBERTY)
yosys opt_clean
yosys stat -liberty $::env(ISOCHRON_LIBERTY)
yosys write_verilog -noattr $::env(ISOCHRON_NETLIST)
