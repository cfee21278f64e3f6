// ebtaper_nand2_1, written by char/verilog.tcl from ebtaper_typ_3p30V_25C.lib; do not edit
// Specify delays are cell_rise and cell_fall at input slew 0.15 ns and load 0.012 pF.
`timescale 1ns/1ps
`celldefine
module ebtaper_nand2_1 (Y, A, B);
  output Y;
  input A;
  input B;

  nand (Y, A, B);

  specify
    (A => Y) = (0.122836, 0.12101);
    (B => Y) = (0.131607, 0.113699);
  endspecify
endmodule
`endcelldefine
