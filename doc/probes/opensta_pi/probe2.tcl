source common.tcl
setup_design probe_long

switch $env(PROBE_CASE) {
  a { read_spef long_reduced.spef }
  b { source long_pi.tcl }
  c { read_spef long_detailed.spef }
  d { }
}

report_case probe2 $env(PROBE_CASE) u0/A u0/Y u1/A
