// Written by python -m slat.verilog from build/lib/slat_typ_1p20V_25C.lib, delays at 50 ps and 5 fF; do not edit.
`timescale 1ns/1ps
`celldefine
module slat_inv_x1 (A, Y);
  input A;
  output Y;

  assign Y = !A;

  /* verilator lint_off SPECIFYIGN */
  specify
    (A -=> Y) = (0.046, 0.042);
  endspecify
  /* verilator lint_on SPECIFYIGN */
endmodule
`endcelldefine
