// The AND2 of hier_and2.cdl
module hier_and2 (Y, A, B
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  output Y;
  input A, B;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  assign Y = A & B;
endmodule
