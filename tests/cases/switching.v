// Reconvergence at a NAND3xp33 and a MAJIxp5 for the switching-path tests.
module switching (in, s1, y, z);
  input in, s1;
  output y, z;
  wire a, b, d;

  INVx1_ASAP7_75t_R ua (.A(in), .Y(a));
  INVx1_ASAP7_75t_R ub (.A(in), .Y(b));
  BUFx8_ASAP7_75t_R ud (.A(in), .Y(d));
  NAND3xp33_ASAP7_75t_R uy (.A(a), .B(b), .C(s1), .Y(y));
  MAJIxp5_ASAP7_75t_R uz (.A(a), .B(d), .C(b), .Y(z));
endmodule
