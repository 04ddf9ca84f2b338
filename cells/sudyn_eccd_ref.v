// Keeper bias reference of the ECCD gates, an analog output with no logic function.
`celldefine
module sudyn_eccd_ref (VBIAS
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  output VBIAS;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
endmodule
`endcelldefine
