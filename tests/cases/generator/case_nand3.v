// Static three-input NAND.
`celldefine
module case_nand3 (Y, A, B, C
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  output Y;
  input A, B, C;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif

  assign Y = ~(A & B & C);
endmodule
`endcelldefine
