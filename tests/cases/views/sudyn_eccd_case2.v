// ECCD OR2 test model: Y follows CLK & (A0 | A1), with VBIAS from the reference.
`celldefine
module sudyn_eccd_case2 (Y, CLK, A0, A1, VBIAS
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  output Y;
  input CLK, A0, A1;
  input VBIAS;  // keeper bias, no logic function
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif

  assign Y = CLK & (A0 | A1);
endmodule
`endcelldefine
