current_design tag_match

set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]

set_input_delay 1.0 -clock clk [get_ports {load tag[*]}]
set_output_delay 1.0 -clock clk [get_ports {hit hit_eccd hit_low}]

# DOMINO OUTPUTS
# The clock propagates through each domino gate's CLK to Y arc, so the
# capture latches see their D as clock used as data. Their hold check at the
# falling edge is therefore made against the precharge delay (CLK fall to Y
# fall), and their setup check against evaluation.

# DOMINO INPUTS
# An input of an ECCD gate, and the data input of each AND gate in front of
# the footless gate, may change only while CLK is low at that gate. The data
# checks hold it from the falling edge to the next rising edge. The multicycle
# pair moves the setup check to the next rising edge and the hold check to
# the falling edge of the launch, since a data check defaults to zero cycles.
# The SDC that the flow writes after each stage puts the exceptions ahead of
# the data checks, so reading it warns that these pins are not endpoints (STA-1551),
# and the exceptions still apply.
set input_margin 0.05
set domino_inputs [get_pins {u_eccd8/A* u_eccd4/A* footless*.u_and/A}]

foreach pin $domino_inputs {
  set cell [get_full_name [get_cells -of_objects $pin]]
  if { [get_property [get_cells $cell] ref_name] == "sg13g2_and2_1" } {
    set clock_pin [get_pins $cell/B]
  } else {
    set clock_pin [get_pins $cell/CLK]
  }
  set_data_check -rise_from $clock_pin -to $pin -setup $input_margin
  set_data_check -fall_from $clock_pin -to $pin -hold $input_margin
}

set_multicycle_path -setup 1 -to $domino_inputs
set_multicycle_path -hold -1 -to $domino_inputs
