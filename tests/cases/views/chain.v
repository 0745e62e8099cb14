// Four mirror full adders in a ripple-carry chain.
module chain (a, b, ci, s, co);
  input [3:0] a;
  input [3:0] b;
  input ci;
  output [3:0] s;
  output co;

  wire [3:1] carry;

  slat_fa_mirror_x1 bit0 (.A(a[0]), .B(b[0]), .CI(ci), .S(s[0]), .CO(carry[1]));
  slat_fa_mirror_x1 bit1 (.A(a[1]), .B(b[1]), .CI(carry[1]), .S(s[1]), .CO(carry[2]));
  slat_fa_mirror_x1 bit2 (.A(a[2]), .B(b[2]), .CI(carry[2]), .S(s[2]), .CO(carry[3]));
  slat_fa_mirror_x1 bit3 (.A(a[3]), .B(b[3]), .CI(carry[3]), .S(s[3]), .CO(co));
endmodule
