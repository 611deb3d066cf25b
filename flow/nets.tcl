# Net table of a placed block, one row a signal net, lengths in microns

proc port_centre {bterm} {
  if {[llength [$bterm getBPins]] == 0 || [$bterm getFirstPinPlacementStatus] eq "NONE"} {
    error "port [$bterm getName] is not placed"
  }
  set box [$bterm getBBox]
  return [list [expr {([$box xMin] + [$box xMax]) / 2.0}] [expr {([$box yMin] + [$box yMax]) / 2.0}]]
}

proc pin_centre {iterm} {
  if {![[$iterm getInst] isPlaced]} {
    error "instance [[$iterm getInst] getName] is not placed"
  }
  lassign [$iterm getAvgXY] found x y
  if {!$found} {
    error "pin [$iterm getName] has no shape"
  }
  return [list $x $y]
}

proc write_net_table {block path} {
  set micron [$block getDbUnitsPerMicron]
  set table [open $path w]
  puts $table "net fanout port pins half_perimeter_um"

  set rows 0
  foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
      continue
    }
    set points {}
    set sinks 0
    foreach iterm [$net getITerms] {
      lappend points [pin_centre $iterm]
      if {[$iterm isInputSignal]} {
        incr sinks
      }
    }
    set ports [llength [$net getBTerms]]
    foreach bterm [$net getBTerms] {
      lappend points [port_centre $bterm]
      if {[$bterm getIoType] eq "OUTPUT"} {
        incr sinks
      }
    }

    # A net without pins has no length, so it is written as a dash and never as zero.
    if {[llength $points] == 0} {
      set length -
    } else {
      set xs [lmap point $points {lindex $point 0}]
      set ys [lmap point $points {lindex $point 1}]
      set span [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]
                      + [tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]
      set length [format %.4f [expr {$span / double($micron)}]]
    }
    puts $table "[$net getName] $sinks [expr {$ports > 0}] [llength $points] $length"
    incr rows
  }

  puts $table "end $rows nets [llength [$block getInsts]] instances"
  close $table
}
