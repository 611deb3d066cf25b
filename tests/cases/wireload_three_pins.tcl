# Three ports on one net at known places, and a net with no pins

source $::env(ISOCHRON_NETS_TCL)

read_lef $::env(ISOCHRON_TECH_LEF)
read_lef $::env(ISOCHRON_CELL_LEF)
read_verilog [file join [file dirname [info script]] wireload_three_pins.v]
link_design wireload_three_pins
initialize_floorplan -die_area {0 0 40 40} -core_area {3.84 3.78 36 36.12} -site CoreSite
make_tracks

# Every location is on a track, so the centres are (9.6, 0.36), (0.36, 21) and (39.64, 29.4).
place_pin -pin_name a -layer Metal2 -location {9.6 0} -pin_size {0.2 0.72} -force_to_die_boundary
place_pin -pin_name b -layer Metal3 -location {0 21} -pin_size {0.72 0.2} -force_to_die_boundary
place_pin -pin_name c -layer Metal3 -location {40 29.4} -pin_size {0.72 0.2} -force_to_die_boundary

set block [ord::get_db_block]
odb::dbNet_create $block empty
write_net_table $block $::env(ISOCHRON_TABLE)
