# The mapped counter in OpenSTA with a clock. Paths and settings come from ISOCHRON_* environment variables.
read_liberty $::env(ISOCHRON_LIBERTY)
read_verilog $::env(ISOCHRON_NETLIST)
link_design counter

# Constraints
create_clock -name clk -period $::env(ISOCHRON_PERIOD) [get_ports clk]
set_clock_transition $::env(ISOCHRON_SLEW) [get_clocks clk]
set_input_delay 0 -clock clk [get_ports {rst en}]
set_input_transition $::env(ISOCHRON_SLEW) [get_ports {rst en}]
set_load $::env(ISOCHRON_LOAD) [all_outputs]
set_wire_load_model -name $::env(ISOCHRON_WIRE_LOAD)
set_wire_load_mode top

set clock_pins [all_registers -clock_pins]
set data_pins [all_registers -data_pins]

puts "isochron report setup"
report_checks -path_delay max -from $clock_pins -to $data_pins -digits 6
puts "isochron report hold"
report_checks -path_delay min -from $clock_pins -to $data_pins -digits 6

# The worst setup path again, through the same pins, without the model. OpenSTA has no command that
# removes a wire-load model, but a net's own set_load takes precedence over it, so every net gets zero.
set worst [lindex [find_timing_paths -path_delay max -from $clock_pins -to $data_pins] 0]
set pins [lreverse [[$worst path] pins]]
set through {}
foreach pin [lrange $pins [lsearch -exact $pins [[[$worst path] start_path] pin]] end] {
  lappend through -through $pin
}
set_load 0 [get_nets *]
puts "isochron report none"
report_checks -path_delay max -from $clock_pins {*}$through -digits 6
puts "isochron end"
