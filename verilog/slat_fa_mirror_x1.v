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
    if (B == 1'b0 && CI == 1'b0) (A +=> S) = (0.117, 0.180);
    if (B == 1'b0 && CI == 1'b1) (A -=> S) = (0.225, 0.204);
    if (B == 1'b1 && CI == 1'b0) (A -=> S) = (0.219, 0.204);
    if (B == 1'b1 && CI == 1'b1) (A +=> S) = (0.142, 0.136);
    if (A == 1'b0 && CI == 1'b0) (B +=> S) = (0.109, 0.173);
    if (A == 1'b0 && CI == 1'b1) (B -=> S) = (0.229, 0.217);
    if (A == 1'b1 && CI == 1'b0) (B -=> S) = (0.237, 0.207);
    if (A == 1'b1 && CI == 1'b1) (B +=> S) = (0.139, 0.128);
    if (A == 1'b0 && B == 1'b0) (CI +=> S) = (0.111, 0.169);
    if (A == 1'b0 && B == 1'b1) (CI -=> S) = (0.213, 0.204);
    if (A == 1'b1 && B == 1'b0) (CI -=> S) = (0.218, 0.195);
    if (A == 1'b1 && B == 1'b1) (CI +=> S) = (0.137, 0.124);
    ifnone (A => S) = (0.225, 0.204);
    ifnone (B => S) = (0.237, 0.217);
    ifnone (CI => S) = (0.218, 0.204);
    if (B == 1'b0 && CI == 1'b1) (A +=> CO) = (0.130, 0.162);
    if (B == 1'b1 && CI == 1'b0) (A +=> CO) = (0.132, 0.153);
    if (A == 1'b0 && CI == 1'b1) (B +=> CO) = (0.136, 0.167);
    if (A == 1'b1 && CI == 1'b0) (B +=> CO) = (0.137, 0.166);
    if (A == 1'b0 && B == 1'b1) (CI +=> CO) = (0.124, 0.148);
    if (A == 1'b1 && B == 1'b0) (CI +=> CO) = (0.122, 0.151);
    ifnone (A +=> CO) = (0.132, 0.162);
    ifnone (B +=> CO) = (0.137, 0.167);
    ifnone (CI +=> CO) = (0.124, 0.151);
  endspecify
  /* verilator lint_on SPECIFYIGN */
endmodule
`endcelldefine
