// Static AND-OR-invert of two and one inputs.
`celldefine
module case_aoi21 (Y, A1, A2, B1
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  output Y;
  input A1, A2, B1;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif

  assign Y = ~((A1 & A2) | B1);
endmodule
`endcelldefine
