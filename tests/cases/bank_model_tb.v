// Bank model test case: every bit of ebtaper_bank4 through the phases of
// slice_model_tb.v in turn, while the other bits stay cleared with D high;
// prints the bit under test and then all of PGATE and NGATE
`timescale 1ns/1ps
module bank_model_tb;
  reg [3:0] D, OE, GATE, RESET_B;
  wire [3:0] PGATE, NGATE;
  integer bit;

  ebtaper_bank4 dut (.PGATE(PGATE), .NGATE(NGATE), .D(D), .OE(OE), .GATE(GATE), .RESET_B(RESET_B));

  task show(input [8*9-1:0] phase);
    $display("%0d %0s %b%b %b %b", bit, phase, PGATE[bit], NGATE[bit], PGATE, NGATE);
  endtask

  initial begin
    for (bit = 0; bit < 4; bit = bit + 1) begin
      RESET_B = 4'b0000; GATE = 4'b1111; OE = 4'b1111; D = 4'b1111;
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
