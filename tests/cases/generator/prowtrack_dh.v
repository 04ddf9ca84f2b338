// Two current-comparison front ends of seven inputs, pull-up side.
`celldefine
module prowtrack_dh (Y0, Y1, A0, A1, A2, A3, A4, A5, A6, B0, B1, B2, B3, B4, B5, B6
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  output Y0, Y1;
  input A0, A1, A2, A3, A4, A5, A6, B0, B1, B2, B3, B4, B5, B6;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
endmodule
`endcelldefine
