# The flow goes on after a detailed route that ends with violations, so the
# block stops here instead.
set report [file join $::env(REPORTS_DIR) 5_route_drc.rpt]
set stream [open $report r]
set violations [regexp -all -line {^violation type:} [read $stream]]
close $stream

if { $violations > 0 } {
  error "detailed route left $violations violations, see $report"
}
puts "Detailed route left no violations"
