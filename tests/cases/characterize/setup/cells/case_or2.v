// Domino OR2 with a keeper bias, for the characteriser's setup cases.
`celldefine
module case_or2 (Y, CLK, A0, A1, VBIAS
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  output Y;
  input CLK, A0, A1;
  input VBIAS;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif

  assign Y = CLK & (A0 | A1);
endmodule
`endcelldefine
