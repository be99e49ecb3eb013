read_liberty $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v28.lib
read_verilog probes.v

proc setup_design {top} {
  link_design $top
  set_input_transition 0.2 [get_ports {in b}]
}

proc capture {script} {
  sta::redirect_string_begin
  uplevel 1 $script
  return [sta::redirect_string_end]
}

proc femto {value} {
  return [format %.4g [expr {$value * 1e15}]]
}

# Pi model and Elmore as stored, in fF, ohm and ps
proc stored_parasitics {drvr load} {
  set result {}
  foreach {rf min_max} {rise max fall max rise min fall min} {
    set pi [sta::find_pi_elmore [get_pins $drvr] $rf $min_max]
    if {[llength $pi] == 3} {
      lassign $pi c2 rpi c1
      set pi "[femto $c2]/[format %.4g $rpi]/[femto $c1]"
    } else {
      set pi none
    }
    set elmore [sta::find_elmore [get_pins $drvr] [get_pins $load] $rf $min_max]
    lappend result "pi_${rf}_$min_max=$pi elmore=[format %.4g [expr {$elmore * 1e12}]]"
  }
  return [join $result " "]
}

# Driver arcs in ns and fF, wire arc and load slew in ns
proc report_case {probe case drvr_in drvr_out load} {
  set edges [capture {report_edges -from $drvr_out -to $load -digits 6}]
  set net [capture {report_net -digits 4 [get_full_name [get_nets -of_objects [get_pins $drvr_out]]]}]
  puts "==== $probe $case"
  puts $edges
  puts $net

  foreach min_max {max min} {
    set dcalc [capture {report_dcalc -$min_max -from $drvr_in -to $drvr_out -digits 4}]
    puts "---- report_dcalc -$min_max"
    puts $dcalc

    foreach block [split [string map {"............................................." \x1f} $dcalc] \x1f] {
      if {![regexp {A ([\^v]) -> Y ([\^v])} $block -> in_edge out_edge]} {
        continue
      }
      regexp {Delay = ([-0-9.e]+)} $block -> delay
      regexp {\nSlew = ([-0-9.e]+)} $block -> slew
      if {[regexp {Pi model C2=([-0-9.e]+) Rpi=([-0-9.e]+) C1=([-0-9.e]+), Ceff=([-0-9.e]+)} \
             $block -> c2 rpi c1 ceff]} {
        set pi [format %.1f/%.1f/%.1f [expr {$c2 * 1e3}] [expr {$rpi * 1e3}] [expr {$c1 * 1e3}]]
      } else {
        regexp {total_output_net_capacitance = ([-0-9.e]+)} $block -> ceff
        set pi none
      }
      set rf [expr {$out_edge == "^" ? "rise" : "fall"}]
      set wire_rf [expr {$out_edge == "^" ? {\^ -> \^} : {v -> v}}]
      regexp "$wire_rf (\[-0-9.e\]+):(\[-0-9.e\]+)" $edges -> wire_min wire_max
      set wire [expr {$min_max == "max" ? $wire_max : $wire_min}]
      set load_slew [get_property [get_pins $load] slew_${min_max}_$rf]
      puts [format "RESULT %s %s %s Y_%s delay=%s slew=%s ceff_fF=%.1f dcalc_pi=%s wire=%s load_slew=%s" \
              $probe $case $min_max $rf $delay $slew [expr {$ceff * 1e3}] $pi $wire $load_slew]
    }
  }
  puts "STORED $probe $case [stored_parasitics $drvr_out $load]"
}
