// Current-comparison front end of four inputs.
module rowtrack (Y, A0, A1, A2, A3, VDD, VSS);
  output Y;
  input A0, A1, A2, A3;
  inout VDD, VSS;
endmodule
