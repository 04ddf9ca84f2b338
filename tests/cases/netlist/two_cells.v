// Both modules of two_cells.cdl, so that only the netlist can make the choice
module my_inv (Y, A
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  output Y;
  input A;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  assign Y = ~A;
endmodule

module my_other (Y, A
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  output Y;
  input A;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  assign Y = ~A;
endmodule
