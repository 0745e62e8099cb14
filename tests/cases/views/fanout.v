// One mirror full adder whose carry drives the A inputs of three others.
module fanout (a, b, ci, s, co);
  input [3:0] a;
  input [3:0] b;
  input ci;
  output [3:0] s;
  output [3:1] co;

  wire carry;

  slat_fa_mirror_x1 bit0 (.A(a[0]), .B(b[0]), .CI(ci), .S(s[0]), .CO(carry));
  slat_fa_mirror_x1 bit1 (.A(carry), .B(b[1]), .CI(a[1]), .S(s[1]), .CO(co[1]));
  slat_fa_mirror_x1 bit2 (.A(carry), .B(b[2]), .CI(a[2]), .S(s[2]), .CO(co[2]));
  slat_fa_mirror_x1 bit3 (.A(carry), .B(b[3]), .CI(a[3]), .S(s[3]), .CO(co[3]));
endmodule
