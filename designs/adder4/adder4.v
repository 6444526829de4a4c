// Four-bit adder with an equality flag

module adder4 (
  input  [3:0] a,
  input  [3:0] b,
  input        cin,
  output [3:0] sum,
  output       cout,
  output       equal
);

  assign {cout, sum} = a + b + cin;
  assign equal = a == b;

endmodule
