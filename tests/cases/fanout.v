// Timed-path case with fan-out of 2 to 4, reconvergence and XOR2xp5 held in both senses.
module fanout (in, s1, s0, y1, y2, y3, y4);
  input in, s1, s0;
  output y1, y2, y3, y4;
  wire k1, k0, n1, n2, n3, n4, n5, n6, n7, n8, n9, n11, n12, n13, n16;

  // constants through cells
  INVx1_ASAP7_75t_R c1 (.A(s0), .Y(k1));
  INVx1_ASAP7_75t_R c0 (.A(s1), .Y(k0));

  INVx1_ASAP7_75t_R u1 (.A(in), .Y(n1));
  NAND3xp33_ASAP7_75t_R u2 (.A(n1), .B(s1), .C(s1), .Y(n2));
  XOR2xp5_ASAP7_75t_R u3 (.A(n1), .B(s0), .Y(n3));
  AOI22xp5_ASAP7_75t_R u4 (.A1(n1), .A2(s1), .B1(s1), .B2(s0), .Y(n4));
  INVx1_ASAP7_75t_R u5 (.A(n2), .Y(n5));
  MAJIxp5_ASAP7_75t_R u6 (.A(n2), .B(n4), .C(s0), .Y(n6));
  XOR2xp5_ASAP7_75t_R u7 (.A(n3), .B(k1), .Y(n7));
  XOR2xp5_ASAP7_75t_R u8 (.A(n3), .B(s1), .Y(n8));
  NAND3xp33_ASAP7_75t_R u9 (.A(n5), .B(n6), .C(k1), .Y(n9));
  BUFx8_ASAP7_75t_R u10 (.A(n5), .Y(y1));
  XOR2xp5_ASAP7_75t_R u11 (.A(n5), .B(k0), .Y(n11));
  INVx1_ASAP7_75t_R u12 (.A(n5), .Y(n12));
  MAJIxp5_ASAP7_75t_R u13 (.A(n12), .B(n7), .C(k0), .Y(n13));
  AOI22xp5_ASAP7_75t_R u14 (.A1(n9), .A2(s1), .B1(k0), .B2(s1), .Y(y2));
  NAND3xp33_ASAP7_75t_R u15 (.A(n13), .B(n11), .C(k1), .Y(y3));
  NAND3xp33_ASAP7_75t_R u16 (.A(n8), .B(n12), .C(s1), .Y(n16));
  MAJIxp5_ASAP7_75t_R u17 (.A(n16), .B(s1), .C(s0), .Y(y4));
endmodule
