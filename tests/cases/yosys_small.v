// Library cells by name, in a hierarchy that Yosys flattens, for the netlist reader and the path search.
module stage (a, b, y);
  input a, b;
  output y;
  NAND3xp33_ASAP7_75t_R u (.A(a), .B(b), .C(1'b1), .Y(y));
endmodule

module small (x, t, p, q, y, z, w, v);
  input x, t;
  input [1:0] p, q;
  output [1:0] y;
  output z, v;
  output [2:0] w;
  wire n1, n2, m, s, k;

  // x to y[0] through a stage of the hierarchy
  INVx1_ASAP7_75t_R u1 (.A(x), .Y(n1));
  stage s1 (.a(n1), .b(p[0]), .y(n2));
  INVx1_ASAP7_75t_R u2 (.A(n2), .Y(y[0]));

  // x to z is false: s and t are never both 1
  INVx1_ASAP7_75t_R us (.A(t), .Y(s));
  NAND3xp33_ASAP7_75t_R uz (.A(x), .B(s), .C(t), .Y(z));

  // p[1], q[1], q[0] and t to y[1]
  XOR2xp5_ASAP7_75t_R u4 (.A(p[1]), .B(q[1]), .Y(m));
  MAJIxp5_ASAP7_75t_R u5 (.A(m), .B(q[0]), .C(t), .Y(y[1]));

  // x reaches v twice, so neither path is sensitized alone
  INVx1_ASAP7_75t_R u7 (.A(n1), .Y(k));
  NAND3xp33_ASAP7_75t_R u8 (.A(x), .B(k), .C(q[0]), .Y(v));

  assign w = {y, 1'b0};
endmodule
