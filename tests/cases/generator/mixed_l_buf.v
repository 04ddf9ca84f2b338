// Buffer, its second stage's N and P gates at different L
`celldefine
module mixed_l_buf (Y, A
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  output Y;
  input A;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif

  assign Y = A;
endmodule
`endcelldefine
