// Mapped netlist with a kit cell that is not ours and a Yosys gate that ABC left unmapped.
module mapping(a, b, y);
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  wire _0_;
  wire _1_;
  INVx1_ASAP7_75t_R _1_ (
    .A(a),
    .Y(_0_)
  );
  NOR2xp33_ASAP7_75t_R _2_ (
    .A(_0_),
    .B(b),
    .Y(_1_)
  );
  \$_AND_ _3_ (
    .A(_1_),
    .B(b),
    .Y(y)
  );
endmodule
