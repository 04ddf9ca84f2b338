set latches [get_cells -filter "ref_name == sg13g2_dlhq_1"]
set latch_inputs [get_pins -of_objects $latches -filter "name == D"]
set domino_inputs [get_pins {u_eccd8/A* u_eccd4/A* footless*.u_and/A}]

set report [file join $::env(REPORTS_DIR) 6_domino.rpt]
set stream [open $report w]
close $stream

foreach name $::env(CORNERS) {
  foreach {title args} [list \
    "capture hold against precharge ($name)" [list -path_delay min -to $latch_inputs] \
    "capture setup ($name)" [list -path_delay max -to $latch_inputs] \
    "input hold from the falling edge ($name)" [list -path_delay min -to $domino_inputs] \
    "input setup to the rising edge ($name)" [list -path_delay max -to $domino_inputs]] {
    set stream [open $report a]
    puts $stream "\n$title\n"
    close $stream
    report_checks {*}$args -corner $name -group_path_count 100 -format end >> $report
  }
}

puts "Domino timing written to $report"
