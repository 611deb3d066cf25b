# Every corner's library in one OpenSTA session, as a timing engineer loads them for one design.
# The setup file named by ISOCHRON_TOGETHER_SETUP gives the corners, libraries and netlist.

source $::env(ISOCHRON_TOGETHER_SETUP)

define_corners {*}[dict keys $libraries]
dict for {corner library} $libraries {
  read_liberty -corner $corner $library
}
read_verilog $netlist
link_design $top

set_input_transition 0.05 [all_inputs]
dict for {corner library} $libraries {
  puts "isochron corner $corner"
  report_checks -unconstrained -corner $corner -digits 4
}
puts "isochron end"
