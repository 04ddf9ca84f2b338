module garbled (Y, A, B, VDD, VSS);
  output Y;
  input A, B;
  inout VDD, VSS;

  assign Y = !(A & B);
endmodule
