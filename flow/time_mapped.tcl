# The mapped next-state logic in OpenSTA, once with the library's wire-load model and once without.
# Paths and settings come from ISOCHRON_* environment variables.
read_liberty $::env(ISOCHRON_LIBERTY)
read_verilog $::env(ISOCHRON_NETLIST)
link_design next_state

set_input_transition $::env(ISOCHRON_SLEW) [all_inputs]
set_load $::env(ISOCHRON_LOAD) [all_outputs]

puts "isochron report none"
report_checks -unconstrained -digits 6 -fields {fanout cap}

set_wire_load_model -name $::env(ISOCHRON_WIRE_LOAD)
set_wire_load_mode top
puts "isochron report wire_load"
report_checks -unconstrained -digits 6 -fields {fanout cap}
puts "isochron end"
