// Tag comparator whose match lines are the sudyn domino OR gates.
module tag_match (
  input  wire       clk,
  input  wire       load,      // store tag as the key
  input  wire [7:0] tag,
  output reg        hit,       // full tag, footless OR8
  output reg        hit_eccd,  // full tag, ECCD OR8
  output reg        hit_low    // tag[3:0], ECCD OR4
);

  // INPUT REGISTERS
  reg [7:0] tag_q;
  reg [7:0] key;

  always @(posedge clk) begin
    tag_q <= tag;
    if (load)
      key <= tag;
  end

  // LAUNCH
  // The mismatch bits change only after the falling edge, so every domino
  // input is stable while CLK is high.
  reg [7:0] diff;

  always @(negedge clk)
    diff <= tag_q ^ key;

  // FOOTLESS INPUTS
  // An input of the footless gate must be low whenever CLK is low.
  wire [7:0] diff_gated;

  genvar i;
  generate
    for (i = 0; i < 8; i = i + 1) begin : footless
      sg13g2_and2_1 u_and (.A(diff[i]), .B(clk), .X(diff_gated[i]));
    end
  endgenerate

  // DOMINO GATES
  wire vbias;
  wire miss;
  wire miss_eccd;
  wire miss_low;

  sudyn_eccd_ref u_ref (.VBIAS(vbias));

  sudyn_sfld_or8_1 u_sfld (
    .Y(miss), .CLK(clk),
    .A0(diff_gated[0]), .A1(diff_gated[1]), .A2(diff_gated[2]), .A3(diff_gated[3]),
    .A4(diff_gated[4]), .A5(diff_gated[5]), .A6(diff_gated[6]), .A7(diff_gated[7])
  );

  sudyn_eccd_or8_1 u_eccd8 (
    .Y(miss_eccd), .CLK(clk),
    .A0(diff[0]), .A1(diff[1]), .A2(diff[2]), .A3(diff[3]),
    .A4(diff[4]), .A5(diff[5]), .A6(diff[6]), .A7(diff[7]),
    .VBIAS(vbias)
  );

  sudyn_eccd_or4_1 u_eccd4 (
    .Y(miss_low), .CLK(clk),
    .A0(diff[0]), .A1(diff[1]), .A2(diff[2]), .A3(diff[3]),
    .VBIAS(vbias)
  );

  // CAPTURE
  // Transparent while CLK is high, closed before the outputs precharge.
  reg miss_held;
  reg miss_eccd_held;
  reg miss_low_held;

  always @*
    if (clk) begin
      miss_held = miss;
      miss_eccd_held = miss_eccd;
      miss_low_held = miss_low;
    end

  // OUTPUT REGISTERS
  always @(posedge clk) begin
    hit <= !miss_held;
    hit_eccd <= !miss_eccd_held;
    hit_low <= !miss_low_held;
  end

endmodule
