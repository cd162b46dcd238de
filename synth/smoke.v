// Smoke map design

module smoke (
  input  wire [2:0] a,
  input  wire [2:0] b,
  input  wire       select,
  output wire       equal,
  output wire       greater,
  output wire [1:0] chosen
);

  // Compare the two words
  assign equal   = a == b;
  assign greater = a > b;

  // Choose between two bit-wise functions
  assign chosen = select ? (a[1:0] & b[1:0]) : ~(a[2:1] | b[2:1]);

endmodule
