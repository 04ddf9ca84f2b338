// Footless OR2 with a long-gate keeper.
`celldefine
module long_keeper (Y, CLK, A0, A1
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  output Y;
  input CLK, A0, A1;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif

  assign Y = CLK & (A0 | A1);
endmodule
`endcelldefine
