// ebtaper_buf_1, written by char/verilog.tcl from ebtaper_typ_3p30V_25C.lib; do not edit
// Specify delays are cell_rise and cell_fall at input slew 0.15 ns and load 0.012 pF.
`timescale 1ns/1ps
`celldefine
module ebtaper_buf_1 (X, A);
  output X;
  input A;

  buf (X, A);

  specify
    (A => X) = (0.175506, 0.184299);
  endspecify
endmodule
`endcelldefine
