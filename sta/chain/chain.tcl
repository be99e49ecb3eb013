read_liberty {liberty}
read_verilog chains.v
link_design chains
set_cmd_units -time ns -capacitance fF

foreach {port out} {ports} {
  foreach {slew load} {conditions} {
    set_input_transition $slew [get_ports $port]
    set_load $load [get_ports $out]
    foreach edge {rise fall} {
      puts "CASE $port $slew $load $edge"
      report_checks -unconstrained -${edge}_from [get_ports $port] -to [get_ports $out] -digits 6
    }
  }
}
