// Slice model test case: the phases of slice_function.sp on the Verilog model,
// printing PGATE and NGATE at the end of each phase
`timescale 1ns/1ps
module slice_model_tb;
  reg D, OE, GATE, RESET_B;
  wire PGATE, NGATE;

  ebtaper_slice dut (.PGATE(PGATE), .NGATE(NGATE), .D(D), .OE(OE), .GATE(GATE), .RESET_B(RESET_B));

  task show(input [8*9-1:0] phase);
    $display("%0s %b%b", phase, PGATE, NGATE);
  endtask

  initial begin
    RESET_B = 0; GATE = 1; OE = 1; D = 1;
    #19 show("clear");
    #1 RESET_B = 1;
    #19 show("high");
    #1 D = 0;
    #19 show("low");
    #1 GATE = 0;
    #5 OE = 0;
    #14 show("held_low");
    #1 D = 1;
    #19 show("held_high");
    #1 GATE = 1;
    #19 show("off_high");
    #1 D = 0;
    #19 show("off_low");
    $finish;
  end
endmodule
