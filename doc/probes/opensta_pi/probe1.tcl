source common.tcl
setup_design probe_fanout

switch $env(PROBE_CASE) {
  a { read_spef fanout_detailed.spef }
  b { read_spef -reduce fanout_detailed.spef }
  c { read_spef -reduce -pin_cap_included fanout_detailed.spef }
  d { read_spef fanout_reduced_wire.spef }
  e { read_spef fanout_reduced_pins.spef }
  f { source fanout_pi_wire.tcl }
  g { source fanout_pi_pins.tcl }
}

report_case probe1 $env(PROBE_CASE) u0/A u0/Y u8/A
