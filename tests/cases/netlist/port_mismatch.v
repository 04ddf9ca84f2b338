module port_mismatch (Y, CLK, A0, A1, A2, A3, A4, A5, A6, B7
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  output Y;
  input CLK, A0, A1, A2, A3, A4, A5, A6, B7;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  assign Y = CLK & (A0 | A1 | A2 | A3 | A4 | A5 | A6 | B7);
endmodule
