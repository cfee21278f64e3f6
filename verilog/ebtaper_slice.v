// ebtaper_slice, written by char/verilog.tcl from ebtaper_slice_typ_3p30V_25C.lib; do not edit
// Specify delays are cell_rise and cell_fall at the stated loads (0.42 pF on PGATE,
// 0.15 pF on NGATE) and an input slew of 0.15 ns from D and
// 0.06 ns from the other inputs;
// timing checks are the single values of the constraint tables.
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

  not (enable_n, enable);
  nand (PGATE, D, enable);
  nor (NGATE, D, enable_n);

  specify
    (D => PGATE) = (0.474248, 0.486894);
    (OE => PGATE) = (0.756967, 0.722775);
    (posedge GATE => (PGATE : OE)) = (0.801394, 0.827205);
    (RESET_B => PGATE) = (0.770584, 0.731712);
    (D => NGATE) = (0.391232, 0.384918);
    (OE => NGATE) = (0.698972, 0.753185);
    (posedge GATE => (NGATE : OE)) = (0.804135, 0.797619);
    (RESET_B => NGATE) = (0.708016, 0.766245);
    $setuphold (negedge GATE, posedge OE, 0.00317382, -0.00264485);
    $setuphold (negedge GATE, negedge OE, 0.129598, -0.129069);
    $recrem (posedge RESET_B, negedge GATE, -0.00793455, 0.00846352);
    $width (posedge GATE, 0.221374);
    $width (negedge RESET_B, 0.402017);
  endspecify
endmodule
`endcelldefine
