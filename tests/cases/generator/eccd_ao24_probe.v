// ECCD AND-OR 2x4: Y follows CLK & (A0&B0 | A1&B1 | A2&B2 | A3&B3), with VBIAS from sudyn_eccd_ref.
`celldefine
module eccd_ao24_probe (Y, CLK, A0, A1, A2, A3, B0, B1, B2, B3, VBIAS
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  output Y;
  input CLK, A0, A1, A2, A3, B0, B1, B2, B3;
  input VBIAS;  // keeper bias, no logic function
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif

  // Every input is low whenever CLK is low. While CLK is high an input stays low or rises once,
  // and it falls at the end of evaluation, together with CLK at the latest.
  // An input held high through precharge is tolerated, at the cost of a static current.
  assign Y = CLK & (A0 & B0 | A1 & B1 | A2 & B2 | A3 & B3);
endmodule
`endcelldefine
