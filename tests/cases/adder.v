module adder (a, b, cin, s, p, sum, cout, y3, y22, fan);
  input [3:0] a, b;
  input cin;
  input [2:0] s;
  input [3:0] p;
  output [3:0] sum;
  output cout, y3, y22;
  output [15:0] fan;
  wire [4:0] c;
  assign c[0] = cin;
  genvar i;
  generate
    for (i = 0; i < 4; i = i + 1) begin : stage
      assign sum[i] = a[i] ^ b[i] ^ c[i];
      assign c[i + 1] = (a[i] & b[i]) | (a[i] & c[i]) | (b[i] & c[i]);
    end
  endgenerate
  assign cout = c[4];
  assign y3 = ~(s[0] & s[1] & s[2]);
  assign y22 = ~((p[0] & p[1]) | (p[2] & p[3]));
  assign fan = {16{s[0]}} ^ {a, b, a, b};
endmodule
