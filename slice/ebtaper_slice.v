// ebtaper_slice: functional model without delays; the slice has no Liberty yet
`timescale 1ns/1ps
`celldefine
module ebtaper_slice (PGATE, NGATE, D, OE, GATE, RESET_B);
  output PGATE;
  output NGATE;
  input D;
  input OE;
  input GATE;
  input RESET_B;
  reg enable;

  always @(OE or GATE or RESET_B)
    if (!RESET_B)
      enable = 1'b0;
    else if (GATE)
      enable = OE;

  nand (PGATE, D, enable);
  nor (NGATE, D, !enable);
endmodule
`endcelldefine
