// Written by python -m slat.verilog from build/lib/slat_typ_1p20V_25C.lib, delays at 50 ps and 5 fF; do not edit.
`timescale 1ns/1ps
`celldefine
module slat_fa_mirror_x1 (A, B, CI, S, CO);
  input A;
  input B;
  input CI;
  output S;
  output CO;

  assign S = A^B^CI;
  assign CO = (A&B)|(A&CI)|(B&CI);

  /* verilator lint_off SPECIFYIGN */
  specify
    if (B == 1'b0 && CI == 1'b0) (A +=> S) = (0.117, 0.183);
    if (B == 1'b0 && CI == 1'b1) (A -=> S) = (0.226, 0.204);
    if (B == 1'b1 && CI == 1'b0) (A -=> S) = (0.224, 0.204);
    if (B == 1'b1 && CI == 1'b1) (A +=> S) = (0.142, 0.139);
    if (A == 1'b0 && CI == 1'b0) (B +=> S) = (0.109, 0.176);
    if (A == 1'b0 && CI == 1'b1) (B -=> S) = (0.230, 0.217);
    if (A == 1'b1 && CI == 1'b0) (B -=> S) = (0.240, 0.207);
    if (A == 1'b1 && CI == 1'b1) (B +=> S) = (0.139, 0.131);
    if (A == 1'b0 && B == 1'b0) (CI +=> S) = (0.111, 0.169);
    if (A == 1'b0 && B == 1'b1) (CI -=> S) = (0.215, 0.204);
    if (A == 1'b1 && B == 1'b0) (CI -=> S) = (0.221, 0.195);
    if (A == 1'b1 && B == 1'b1) (CI +=> S) = (0.137, 0.131);
    ifnone (A => S) = (0.226, 0.204);
    ifnone (B => S) = (0.240, 0.217);
    ifnone (CI => S) = (0.221, 0.204);
    if (B == 1'b0 && CI == 1'b1) (A +=> CO) = (0.130, 0.162);
    if (B == 1'b1 && CI == 1'b0) (A +=> CO) = (0.132, 0.157);
    if (A == 1'b0 && CI == 1'b1) (B +=> CO) = (0.136, 0.168);
    if (A == 1'b1 && CI == 1'b0) (B +=> CO) = (0.137, 0.168);
    if (A == 1'b0 && B == 1'b1) (CI +=> CO) = (0.124, 0.149);
    if (A == 1'b1 && B == 1'b0) (CI +=> CO) = (0.122, 0.150);
    ifnone (A +=> CO) = (0.132, 0.162);
    ifnone (B +=> CO) = (0.137, 0.168);
    ifnone (CI +=> CO) = (0.124, 0.150);
  endspecify
  /* verilator lint_on SPECIFYIGN */
endmodule
`endcelldefine
