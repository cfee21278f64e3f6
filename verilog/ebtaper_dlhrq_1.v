// ebtaper_dlhrq_1, written by char/verilog.tcl from ebtaper_typ_3p30V_25C.lib; do not edit
// Specify delays are cell_rise and cell_fall at input slew 0.15 ns and load 0.012 pF;
// timing checks are the constraint tables' entry 1, 1 (from 0).
`timescale 1ns/1ps
`celldefine
module ebtaper_dlhrq_1 (Q, D, GATE, RESET_B);
  output Q;
  input D;
  input GATE;
  input RESET_B;
  reg stored;

  always @(D or GATE or RESET_B)
    if (!RESET_B)
      stored = 1'b0;
    else if (GATE)
      stored = D;

  buf (Q, stored);

  specify
    (D => Q) = (0.248879, 0.283028);
    (posedge GATE => (Q : D)) = (0.363608, 0.336008);
    (negedge RESET_B => (Q : 1'b0)) = (0.313245, 0.313245);
    $setuphold (negedge GATE, posedge D, 0.00634764, 0.0201008);
    $setuphold (negedge GATE, negedge D, 0.130127, -0.122721);
    $recrem (posedge RESET_B, negedge GATE, -0.00634764, 0.0306802);
    $width (posedge GATE, 0.230102);
    $width (negedge RESET_B, 0.399372);
  endspecify
endmodule
`endcelldefine
