// ebtaper_nand3_1, written by char/verilog.tcl from ebtaper_typ_3p30V_25C.lib; do not edit
// Specify delays are cell_rise and cell_fall at input slew 0.15 ns and load 0.012 pF.
`timescale 1ns/1ps
`celldefine
module ebtaper_nand3_1 (Y, A, B, C);
  output Y;
  input A;
  input B;
  input C;

  nand (Y, A, B, C);

  specify
    (A => Y) = (0.105478, 0.118696);
    (B => Y) = (0.115726, 0.117728);
    (C => Y) = (0.123263, 0.114476);
  endspecify
endmodule
`endcelldefine
