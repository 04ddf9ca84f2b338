// Footless domino OR16: Y follows CLK & (A0 | ... | A15), inputs low while CLK is low.
`celldefine
module sudyn_sfld_or16_1 (Y, CLK, A0, A1, A2, A3, A4, A5, A6, A7, A8, A9, A10, A11, A12, A13, A14, A15
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  output Y;
  input CLK, A0, A1, A2, A3, A4, A5, A6, A7, A8, A9, A10, A11, A12, A13, A14, A15;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif

  // Every input is low whenever CLK is low. While CLK is high an input stays low or rises once,
  // and it falls at the end of evaluation, together with CLK at the latest.
  assign Y = CLK & (A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7 | A8 | A9 | A10 | A11 | A12 | A13 | A14 | A15);
endmodule
`endcelldefine
