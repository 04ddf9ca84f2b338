// Current-comparison front end of seven inputs, pull-up side.
`celldefine
module prowtrack (Y, A0, A1, A2, A3, A4, A5, A6
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  output Y;
  input A0, A1, A2, A3, A4, A5, A6;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
endmodule
`endcelldefine
