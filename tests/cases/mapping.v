// Four-bit adder with a NAND3, an AOI22 and a buffered fan-out net, mapped onto every merged library.
module mapping (a, b, cin, s, p, sum, cout, y3, y22, y2, fan);
  input [3:0] a, b;
  input cin;
  input [2:0] s;
  input [3:0] p;
  output [3:0] sum;
  output cout, y3, y22, y2;
  output [15:0] fan;
  wire [4:0] c;
  wire select;

  // ADDER
  assign c[0] = cin;
  genvar i;
  generate
    for (i = 0; i < 4; i = i + 1) begin : stage
      assign sum[i] = a[i] ^ b[i] ^ c[i];
      assign c[i + 1] = (a[i] & b[i]) | (a[i] & c[i]) | (b[i] & c[i]);
    end
  endgenerate
  assign cout = c[4];

  // SIDE GATES
  assign y3 = ~(s[0] & s[1] & s[2]);
  assign y22 = ~((p[0] & p[1]) | (p[2] & p[3]));

  // HAND INSTANCES
  // The default ABC script inserts no buffers, and ABC need not pick the two-input NAND, so both are placed
  // by hand to put every cell kind in the netlist. The suffix is replaced by the flavour being mapped.
  BUFx8_ASAP7_75t_R fanout_buffer (.A(s[0]), .Y(select));
  NAND2xp33_ASAP7_75t_R side_nand (.A(p[0]), .B(s[2]), .Y(y2));

  // FAN-OUT
  // Every bit has an input of its own, so no two outputs share a net and the netlist needs no assign.
  assign fan = {16{select}} ^ {a, b, p, s, cin};
endmodule
