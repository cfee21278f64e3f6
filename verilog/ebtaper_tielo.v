// ebtaper_tielo, written by char/verilog.tcl from ebtaper_typ_3p30V_25C.lib; do not edit
`timescale 1ns/1ps
`celldefine
module ebtaper_tielo (Y);
  output Y;

  assign Y = 1'b0;
endmodule
`endcelldefine
