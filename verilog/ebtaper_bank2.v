// ebtaper_bank2, 2 slices of ebtaper_slice, written by char/verilog.tcl from ebtaper_slice_typ_3p30V_25C.lib; do not edit
// Specify delays are cell_rise and cell_fall at the stated loads (0.42 pF on PGATE,
// 0.15 pF on NGATE) and an input slew of 0.15 ns from D and
// 0.06 ns from the other inputs;
// timing checks are the single values of the constraint tables.
`timescale 1ns/1ps
`celldefine
module ebtaper_bank2 (PGATE, NGATE, D, OE, GATE, RESET_B);
  output [1:0] PGATE;
  output [1:0] NGATE;
  input [1:0] D;
  input [1:0] OE;
  input [1:0] GATE;
  input [1:0] RESET_B;
  reg [1:0] enable;
  wire [1:0] enable_n;
  integer k;

  always @(OE or GATE or RESET_B)
    for (k = 0; k < 2; k = k + 1)
      if (!RESET_B[k])
        enable[k] = 1'b0;
      else if (GATE[k])
        enable[k] = OE[k];

  not enable_not[1:0] (enable_n, enable);
  nand pgate_gate[1:0] (PGATE, D, enable);
  nor ngate_gate[1:0] (NGATE, D, enable_n);

  specify
    (D => PGATE) = (0.466933, 0.479796);
    (OE => PGATE) = (0.75856, 0.72373);
    (posedge GATE => (PGATE : OE)) = (0.803556, 0.829195);
    (RESET_B => PGATE) = (0.772072, 0.732813);
    (D => NGATE) = (0.38931, 0.383929);
    (OE => NGATE) = (0.705378, 0.760297);
    (posedge GATE => (NGATE : OE)) = (0.811557, 0.805289);
    (RESET_B => NGATE) = (0.714545, 0.773263);
    $setuphold (negedge GATE[0], posedge OE[0], 0.0052897, -0.00476073);
    $setuphold (negedge GATE[0], negedge OE[0], 0.131184, -0.130656);
    $recrem (posedge RESET_B[0], negedge GATE[0], -0.00740558, 0.00793455);
    $width (posedge GATE[0], 0.223225);
    $width (negedge RESET_B[0], 0.405191);
    $setuphold (negedge GATE[1], posedge OE[1], 0.0052897, -0.00476073);
    $setuphold (negedge GATE[1], negedge OE[1], 0.131184, -0.130656);
    $recrem (posedge RESET_B[1], negedge GATE[1], -0.00740558, 0.00793455);
    $width (posedge GATE[1], 0.223225);
    $width (negedge RESET_B[1], 0.405191);
  endspecify
endmodule
`endcelldefine
