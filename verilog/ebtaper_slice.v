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
    (D => PGATE) = (0.466096, 0.478924);
    (OE => PGATE) = (0.755934, 0.721401);
    (posedge GATE => (PGATE : OE)) = (0.800786, 0.826616);
    (RESET_B => PGATE) = (0.769478, 0.730435);
    (D => NGATE) = (0.388459, 0.38308);
    (OE => NGATE) = (0.703388, 0.758125);
    (posedge GATE => (NGATE : OE)) = (0.809328, 0.802968);
    (RESET_B => NGATE) = (0.712515, 0.77112);
    $setuphold (negedge GATE, posedge OE, 0.00476073, -0.00423176);
    $setuphold (negedge GATE, negedge OE, 0.130656, -0.130127);
    $recrem (posedge RESET_B, negedge GATE, -0.00740558, 0.00793455);
    $width (posedge GATE, 0.222696);
    $width (negedge RESET_B, 0.403868);
  endspecify
endmodule
`endcelldefine
