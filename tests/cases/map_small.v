module map_small (a, b, cin, sel, y, cout, gt, eq);
  input [3:0] a;
  input [3:0] b;
  input cin;
  input sel;
  output [3:0] y;
  output cout;
  output gt;
  output eq;

  wire [4:0] sum = a + b + cin;
  wire [3:0] mixed = (a & b) | ~(a ^ b);

  assign y = sel ? sum[3:0] : mixed;
  assign cout = sum[4];
  assign gt = a > b;
  assign eq = a == b;
endmodule
