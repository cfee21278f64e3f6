// Slice model test case: the Verilog model's path delays.  D rises and falls
// with the enable set, then OE falls with GATE high; every output edge is
// printed with the time since the input edge that caused it.
`timescale 1ns/1ps
module slice_timing_tb;
  reg D, OE, GATE, RESET_B;
  wire PGATE, NGATE;
  realtime edge_at;

  ebtaper_slice dut (.PGATE(PGATE), .NGATE(NGATE), .D(D), .OE(OE), .GATE(GATE), .RESET_B(RESET_B));

  always @(PGATE) if ($realtime > 5) $display("PGATE %b %.6f", PGATE, $realtime - edge_at);
  always @(NGATE) if ($realtime > 5) $display("NGATE %b %.6f", NGATE, $realtime - edge_at);

  initial begin
    RESET_B = 1; GATE = 1; OE = 1; D = 0;
    #10 edge_at = $realtime; D = 1;
    #10 edge_at = $realtime; D = 0;
    #10 edge_at = $realtime; OE = 0;
    #10 $finish;
  end
endmodule
