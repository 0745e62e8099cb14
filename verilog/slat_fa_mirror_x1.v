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

  specify
    if (!B & !CI) (A +=> S) = (0.118, 0.181);
    if (!B & CI) (A -=> S) = (0.225, 0.204);
    if (B & !CI) (A -=> S) = (0.219, 0.204);
    if (B & CI) (A +=> S) = (0.144, 0.137);
    if (!A & !CI) (B +=> S) = (0.109, 0.174);
    if (!A & CI) (B -=> S) = (0.229, 0.218);
    if (A & !CI) (B -=> S) = (0.237, 0.207);
    if (A & CI) (B +=> S) = (0.140, 0.128);
    if (!A & !B) (CI +=> S) = (0.112, 0.171);
    if (!A & B) (CI -=> S) = (0.212, 0.204);
    if (A & !B) (CI -=> S) = (0.217, 0.196);
    if (A & B) (CI +=> S) = (0.138, 0.126);
    ifnone (A => S) = (0.225, 0.204);
    ifnone (B => S) = (0.237, 0.218);
    ifnone (CI => S) = (0.217, 0.204);
    if (!B & CI) (A +=> CO) = (0.129, 0.161);
    if (B & !CI) (A +=> CO) = (0.131, 0.152);
    if (!A & CI) (B +=> CO) = (0.136, 0.166);
    if (A & !CI) (B +=> CO) = (0.137, 0.165);
    if (!A & B) (CI +=> CO) = (0.123, 0.147);
    if (A & !B) (CI +=> CO) = (0.122, 0.150);
    ifnone (A +=> CO) = (0.131, 0.161);
    ifnone (B +=> CO) = (0.137, 0.166);
    ifnone (CI +=> CO) = (0.123, 0.150);
  endspecify
endmodule
`endcelldefine
