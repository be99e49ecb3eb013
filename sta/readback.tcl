proc capture {script} {
  sta::redirect_string_begin
  uplevel 1 $script
  return [sta::redirect_string_end]
}

# report_net in fF
set_cmd_units -capacitance fF

# The sta::find_* commands return farad, ohm and second whatever the command units are.
foreach name $nets {
  set net [get_nets $name]
  set drivers {}
  set loads {}
  # every leaf pin and top-level port, through the levels of hierarchy
  set iterator [$net connected_pin_iterator]
  while {[$iterator has_next]} {
    set pin [$iterator next]
    if {[$pin is_driver]} {
      lappend drivers $pin
    } elseif {[$pin is_load]} {
      lappend loads $pin
    }
  }
  $iterator finish
  if {[llength $drivers] != 1} {
    error "net $name has [llength $drivers] drivers"
  }
  set driver [lindex $drivers 0]

  # stored pi models and Elmore delays
  foreach rf {rise fall} {
    foreach min_max {max min} {
      set pi [sta::find_pi_elmore $driver $rf $min_max]
      if {[llength $pi] != 3} {
        set pi none
      }
      puts "PI [get_full_name $driver] $rf $min_max $pi"
      foreach load $loads {
        set elmore [sta::find_elmore $driver $load $rf $min_max]
        puts "ELMORE [get_full_name $driver] [get_full_name $load] $rf $min_max $elmore"
      }
    }
  }

  # total load
  foreach line [split [capture {report_net -digits 6 $name}] "\n"] {
    if {[regexp {^ *Total capacitance: *(.*)$} $line -> total]} {
      puts "LOAD $name $total"
    }
  }
}
