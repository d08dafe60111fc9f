module chain (in, s1, s0, out);
  input in, s1, s0;
  output out;
  wire n1, n2, n3, n4, n5, n6;
  INVx1_ASAP7_75t_R u1 (.A(in), .Y(n1));
  NAND3xp33_ASAP7_75t_R u2 (.A(n1), .B(s1), .C(s1), .Y(n2));
  AOI22xp5_ASAP7_75t_R u3 (.A1(n2), .A2(s1), .B1(s1), .B2(s0), .Y(n3));
  XOR2xp5_ASAP7_75t_R u4 (.A(n3), .B(s0), .Y(n4));
  XOR2xp5_ASAP7_75t_R u5 (.A(n4), .B(s1), .Y(n5));
  MAJIxp5_ASAP7_75t_R u6 (.A(n5), .B(s1), .C(s0), .Y(n6));
  BUFx8_ASAP7_75t_R u7 (.A(n6), .Y(out));
endmodule
