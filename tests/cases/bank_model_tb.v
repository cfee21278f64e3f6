// Bank model test case: every bit of ebtaper_bank2 through the phases of
// slice_model_tb.v in turn, while the other bits stay cleared with D high;
// prints the bit under test and then all of PGATE and NGATE
`timescale 1ns/1ps
module bank_model_tb;
  reg [1:0] D, OE, GATE, RESET_B;
  wire [1:0] PGATE, NGATE;
  integer bit;

  ebtaper_bank2 dut (.PGATE(PGATE), .NGATE(NGATE), .D(D), .OE(OE), .GATE(GATE), .RESET_B(RESET_B));

  task show(input [8*9-1:0] phase);
    $display("%0d %0s %b%b %b %b", bit, phase, PGATE[bit], NGATE[bit], PGATE, NGATE);
  endtask

  initial begin
    for (bit = 0; bit < 2; bit = bit + 1) begin
      RESET_B = 2'b00; GATE = 2'b11; OE = 2'b11; D = 2'b11;
      #19 show("clear");
      #1 RESET_B[bit] = 1;
      #19 show("high");
      #1 D[bit] = 0;
      #19 show("low");
      #1 GATE[bit] = 0;
      #5 OE[bit] = 0;
      #14 show("held_low");
      #1 D[bit] = 1;
      #19 show("held_high");
      #1 GATE[bit] = 1;
      #19 show("off_high");
      #1 D[bit] = 0;
      #19 show("off_low");
    end
    $finish;
  end
endmodule
