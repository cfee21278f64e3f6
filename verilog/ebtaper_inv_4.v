// ebtaper_inv_4, written by char/verilog.tcl from ebtaper_typ_3p30V_25C.lib; do not edit
// Specify delays are cell_rise and cell_fall at input slew 0.15 ns and load 0.048 pF.
`timescale 1ns/1ps
`celldefine
module ebtaper_inv_4 (Y, A);
  output Y;
  input A;

  not (Y, A);

  specify
    (A => Y) = (0.113439, 0.110777);
  endspecify
endmodule
`endcelldefine
