// Mapped netlist whose two outputs share a net, so Yosys joins them with an assign.
module mapping(a, y1, y2);
  input a;
  wire a;
  output y1;
  wire y1;
  output y2;
  wire y2;
  INVx1_ASAP7_75t_R _0_ (
    .A(a),
    .Y(y1)
  );
  assign y2 = y1;
endmodule
