// Static two-input multiplexer, A1 selected while S is high.
`celldefine
module case_mux2 (Y, A0, A1, S
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  output Y;
  input A0, A1, S;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif

  assign Y = S ? A1 : A0;
endmodule
`endcelldefine
