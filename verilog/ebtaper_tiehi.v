// ebtaper_tiehi, written by char/verilog.tcl from ebtaper_typ_3p30V_25C.lib; do not edit
`timescale 1ns/1ps
`celldefine
module ebtaper_tiehi (Y);
  output Y;

  assign Y = 1'b1;
endmodule
`endcelldefine
