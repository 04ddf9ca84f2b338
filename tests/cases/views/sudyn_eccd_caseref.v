// Bias reference test model, an analog output with no logic function.
`celldefine
module sudyn_eccd_caseref (VBIAS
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
