// ebtaper_inv_8, written by char/verilog.tcl from ebtaper_typ_3p30V_25C.lib; do not edit
// Specify delays are cell_rise and cell_fall at input slew 0.15 ns and load 0.096 pF.
`timescale 1ns/1ps
`celldefine
module ebtaper_inv_8 (Y, A);
  output Y;
  input A;

  not (Y, A);

  specify
    (A => Y) = (0.113391, 0.110727);
  endspecify
endmodule
`endcelldefine
