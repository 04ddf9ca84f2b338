// Leakage reference with a gate tied to VSS.
module tiegate (VBIAS, VDD, VSS);
  output VBIAS;
  inout VDD, VSS;
endmodule
