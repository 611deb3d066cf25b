# One timed path in OpenSTA. The setup file named by ISOCHRON_PATH_SETUP gives the path.

source $::env(ISOCHRON_PATH_SETUP)

set sta_cond_default_arcs_enabled 0
read_liberty $library
read_verilog $netlist
link_design $top

# Tied side pins
foreach {port level} $ties {
  set_case_analysis $level [get_ports $port]
}

# OpenSTA still carries a slew through the arcs of a pin held by set_case_analysis, and the least or
# greatest slew at the output then comes from the tie's slew, so the tied pins' arcs are disabled.
foreach {instance pin output} $tied_arcs {
  set_disable_timing -from $pin -to $output [get_cells $instance]
}

# The same holds for the other when groups of a stage's own pin. Case analysis leaves their delays
# out of the arrivals, but a slew from any of them would still reach the next stage.
# OpenSTA 3.1.0 also marks the only group of a pin as a conditional default when other pins of the
# cell have when groups (sg13g2_mux4_1 A0 beside S0), and would drop it. So a default is disabled
# here only where a when group joins the same pins, and the variable is then turned back on.
foreach instance [get_cells *] {
  set edges [concat {*}[get_timing_edges -of_objects $instance]]
  set groups [dict create]
  foreach edge $edges {
    dict incr groups "[get_full_name [$edge from_pin]] [get_full_name [$edge to_pin]] [$edge role]"
  }
  foreach edge $edges {
    set pair "[get_full_name [$edge from_pin]] [get_full_name [$edge to_pin]] [$edge role]"
    if {[$edge is_disabled_constant]
        || ([$edge is_disabled_cond_default] && [dict get $groups $pair] > 1)} {
      set_disable_timing $edge
    }
  }
}
set sta_cond_default_arcs_enabled 1

# Three-state disable arcs
# A disable group joins the same pins as the enable group, and set_disable_timing -from -to on the
# cell would take both, so the disable edges are found by their role.
set disabled_arcs [dict create]
foreach {cell pin output} $disabled {
  dict set disabled_arcs "$cell $pin $output" 1
}
foreach instance [get_cells *] {
  set cell [get_property $instance ref_name]
  foreach edge [concat {*}[get_timing_edges -of_objects $instance]] {
    if {[$edge role] ne "tristate disable"} {
      continue
    }
    set arc "$cell [get_property [$edge from_pin] lib_pin_name] [get_property [$edge to_pin] lib_pin_name]"
    if {![dict exists $disabled_arcs $arc]} {
      puts "Error: three-state disable arc $arc is not among the disabled arcs"
      exit 1
    }
    set_disable_timing $edge
  }
}

# Wires, as our pi and Elmore delays of each analysis or as SPEF that OpenSTA reduces itself
foreach {analysis driver near resistance far load delay} $pi_models {
  sta::set_pi_model -$analysis $driver $near $resistance $far
  sta::set_elmore -$analysis $driver $load $delay
}
if {$spef ne ""} {
  read_spef $spef
}

foreach {edge slew} $slews {
  set_input_transition -$edge $slew [get_ports $input]
}
foreach {net load} $loads {
  set_load $load [get_nets $net]
}

foreach analysis $analyses {
  foreach {edge route} $routes {
    set through {}
    foreach {pin pin_edge} $route {
      lappend through -${pin_edge}_through [get_pins $pin]
    }
    # A path through an input pin that it must report, the ring's cut, names it and reports input
    # pins too. Such a pin is no endpoint, so the path passes it on its way to the output port.
    set ending {}
    set fields {slew}
    if {$endpoint ne ""} {
      set ending [list -through [get_pins $endpoint]]
      set fields {slew input_pins}
    }
    puts "isochron report $analysis $edge"
    report_checks -unconstrained -path_delay $analysis -${edge}_from [get_ports $input] {*}$through {*}$ending \
      -fields $fields -digits 6
  }
}
puts "isochron end"
