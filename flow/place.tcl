# Global placement of the mapped counter and its net table. Paths and settings come from ISOCHRON_*
# environment variables. An empty ISOCHRON_PIN_SEED leaves the ports to place_pins.

source [file join [file dirname [info script]] nets.tcl]

set tech_lef $::env(ISOCHRON_TECH_LEF)
set cell_lef $::env(ISOCHRON_CELL_LEF)
set liberty $::env(ISOCHRON_LIBERTY)
set netlist $::env(ISOCHRON_NETLIST)
set design $::env(ISOCHRON_TOP)
set utilisation $::env(ISOCHRON_UTILISATION)
set density $::env(ISOCHRON_DENSITY)
set pin_seed $::env(ISOCHRON_PIN_SEED)
set table $::env(ISOCHRON_TABLE)
set slot_file $::env(ISOCHRON_SLOTS)

set site CoreSite
set vertical_layer Metal2
set horizontal_layer Metal3
# Pin depth into the die, the same as place_pins draws on these layers
set pin_depth 0.72

set_thread_count 1

# Design
read_lef $tech_lef
read_lef $cell_lef
read_liberty $liberty
read_verilog $netlist
link_design $design

# Floorplan
# The margins are whole sites and rows, so the core is not snapped away from them.
initialize_floorplan -utilization $utilisation -aspect_ratio 1 -core_space {3.78 3.78 3.84 3.84} -site $site

# Tracks at the pitches of the tech LEF. The ORFS platform's make_tracks.tcl swaps 0.42 and 0.48 um
# on Metal1 to Metal4, which would only move the pin slots.
make_tracks

# Seeded pin order
proc shuffled {items seed} {
  expr {srand($seed)}
  for {set i [expr {[llength $items] - 1}]} {$i > 0} {incr i -1} {
    set j [expr {int(rand() * ($i + 1))}]
    set item [lindex $items $i]
    lset items $i [lindex $items $j]
    lset items $j $item
  }
  return $items
}

# The first placement leaves the ports to place_pins and writes the slots it chose. The second puts
# the ports into the same slots in an order shuffled with a seed, one by one with place_pin, so
# that only the order differs. place_pins -random would shuffle in older releases, but here it
# warns PPL-0113 and places nothing.
proc write_slots {block path} {
  set slots [open $path w]
  foreach bterm [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} [$block getBTerms]] {
    set pins [$bterm getBPins]
    if {[llength $pins] != 1} {
      error "port [$bterm getName] has [llength $pins] pins, not one"
    }
    set boxes [[lindex $pins 0] getBoxes]
    if {[llength $boxes] != 1} {
      error "port [$bterm getName] has [llength $boxes] shapes, not one"
    }
    set box [lindex $boxes 0]
    puts $slots "[$bterm getName] [[$box getTechLayer] getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
  }
  close $slots
}

proc place_in_slots {block path seed} {
  set micron [expr {double([$block getDbUnitsPerMicron])}]
  set file [open $path r]
  set slots {}
  foreach line [split [string trim [read $file]] "\n"] {
    if {[llength $line] != 6} {
      error "$path: slot line '$line' does not read as a port, a layer and a box"
    }
    lappend slots $line
  }
  close $file
  set names [shuffled [lmap slot $slots {lindex $slot 0}] $seed]
  foreach name $names slot $slots {
    lassign $slot _ layer xmin ymin xmax ymax
    set location [list [expr {($xmin + $xmax) / 2.0 / $micron}] [expr {($ymin + $ymax) / 2.0 / $micron}]]
    set size [list [expr {($xmax - $xmin) / $micron}] [expr {($ymax - $ymin) / $micron}]]
    place_pin -pin_name $name -layer $layer -location $location -pin_size $size
  }
}

# Pins
set block [ord::get_db_block]
if {$pin_seed eq ""} {
  place_pins -hor_layers $horizontal_layer -ver_layers $vertical_layer
  write_slots $block $slot_file
} else {
  place_in_slots $block $slot_file $pin_seed
}

# Placement
global_placement -density $density

write_net_table $block $table
