// Written by python -m slat.verilog from build/lib/slat_typ_1p20V_25C.lib, delays at 50 ps and 5 fF; do not edit.
`timescale 1ns/1ps
`celldefine
module slat_mux2_gdi_x1 (A0, A1, S, Y);
  input A0;
  input A1;
  input S;
  output Y;

  assign Y = (!S&A0)|(S&A1);

  specify
    if (!A1 & !S) (A0 +=> Y) = (0.099, 0.399);
    if (A1 & !S) (A0 +=> Y) = (0.099, 0.399);
    if (!A0 & S) (A1 +=> Y) = (0.413, 0.089);
    if (A0 & S) (A1 +=> Y) = (0.413, 0.089);
    if (!A0 & A1) (S +=> Y) = (0.442, 0.351);
    if (A0 & !A1) (S -=> Y) = (0.102, 0.098);
    ifnone (A0 +=> Y) = (0.099, 0.399);
    ifnone (A1 +=> Y) = (0.413, 0.089);
    ifnone (S => Y) = (0.442, 0.351);
  endspecify
endmodule
`endcelldefine
