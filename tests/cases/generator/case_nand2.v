// Static two-input NAND.
`celldefine
module case_nand2 (Y, A, B
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  output Y;
  input A, B;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif

  assign Y = ~(A & B);
endmodule
`endcelldefine
