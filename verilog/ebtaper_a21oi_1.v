// ebtaper_a21oi_1, written by char/verilog.tcl from ebtaper_typ_3p30V_25C.lib; do not edit
// Specify delays are cell_rise and cell_fall at input slew 0.15 ns and load 0.012 pF.
`timescale 1ns/1ps
`celldefine
module ebtaper_a21oi_1 (Y, A1, A2, B1);
  output Y;
  input A1;
  input A2;
  input B1;
  wire a21oi_and;

  and (a21oi_and, A1, A2);
  nor (Y, a21oi_and, B1);

  specify
    (A1 => Y) = (0.109119, 0.126306);
    (A2 => Y) = (0.120514, 0.117263);
    (B1 => Y) = (0.119875, 0.120328);
  endspecify
endmodule
`endcelldefine
