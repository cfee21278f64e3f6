// ebtaper_slice: functional model without delays; the slice has no Liberty yet
`timescale 1ns/1ps
`celldefine
module ebtaper_slice (PGATE, NGATE, D, OE, LE, RESET_B);
  output PGATE;
  output NGATE;
  input D;
  input OE;
  input LE;
  input RESET_B;
  reg enable;

  always @(OE or LE or RESET_B)
    if (!RESET_B)
      enable = 1'b0;
    else if (LE)
      enable = OE;

  nand (PGATE, D, enable);
  nor (NGATE, D, !enable);
endmodule
`endcelldefine
