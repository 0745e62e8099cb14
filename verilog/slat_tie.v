// Written by python -m slat.verilog from build/lib/slat_typ_1p20V_25C.lib, delays at 50 ps and 5 fF; do not edit.
`timescale 1ns/1ps
`celldefine
module slat_tie (HI, LO);
  output HI;
  output LO;

  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule
`endcelldefine
