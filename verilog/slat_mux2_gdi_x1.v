// Written by python -m slat.verilog from build/lib/slat_typ_1p20V_25C.lib, delays at 50 ps and 5 fF; do not edit.
`timescale 1ns/1ps
`celldefine
module slat_mux2_gdi_x1 (A0, A1, S, Y);
  input A0;
  input A1;
  input S;
  output Y;

  assign Y = (!S&A0)|(S&A1);

  /* verilator lint_off SPECIFYIGN */
  specify
    if (A1 == 1'b0 && S == 1'b0) (A0 +=> Y) = (0.098, 0.386);
    if (A1 == 1'b1 && S == 1'b0) (A0 +=> Y) = (0.098, 0.386);
    if (A0 == 1'b0 && S == 1'b1) (A1 +=> Y) = (0.385, 0.091);
    if (A0 == 1'b1 && S == 1'b1) (A1 +=> Y) = (0.385, 0.093);
    if (A0 == 1'b0 && A1 == 1'b1) (S +=> Y) = (0.423, 0.403);
    if (A0 == 1'b1 && A1 == 1'b0) (S -=> Y) = (0.102, 0.097);
    ifnone (A0 +=> Y) = (0.098, 0.386);
    ifnone (A1 +=> Y) = (0.385, 0.093);
    ifnone (S => Y) = (0.423, 0.403);
  endspecify
  /* verilator lint_on SPECIFYIGN */
endmodule
`endcelldefine
