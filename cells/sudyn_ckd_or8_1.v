// Conditional-keeper domino OR8: Y follows CLK & (A0 | ... | A7), inputs low while CLK is low.
`celldefine
module sudyn_ckd_or8_1 (Y, CLK, A0, A1, A2, A3, A4, A5, A6, A7
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  output Y;
  input CLK, A0, A1, A2, A3, A4, A5, A6, A7;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif

  // Every input is low whenever CLK is low. While CLK is high an input stays low or rises once, early
  // enough to pull DYN down before the large keeper turns on (the setup of its rise to CLK rising in the
  // Liberty), and it falls at the end of evaluation, together with CLK at the latest.
  assign Y = CLK & (A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7);
endmodule
`endcelldefine
