// Synthesis test case: the source design and its mapped netlist side by side,
// every a, b pair in each state of the latch, one line per phase
`timescale 1ns/1ps
module synth_compare_tb;
  // Icarus ignores the models' timing checks, so the bench keeps them by
  // changing one control input per step; the step must exceed every limit.
  parameter step = 10;

  reg [3:0] a, b;
  reg oe, gate, reset_b;
  wire [3:0] expected, mapped;
  integer vectors, mismatches, enables, equals, greaters, lesses;

  synth_compare source (.a(a), .b(b), .oe(oe), .gate(gate), .reset_b(reset_b),
    .enable(expected[3]), .equal(expected[2]), .greater(expected[1]), .less(expected[0]));
  synth_compare_mapped netlist (.a(a), .b(b), .oe(oe), .gate(gate), .reset_b(reset_b),
    .enable(mapped[3]), .equal(mapped[2]), .greater(mapped[1]), .less(mapped[0]));

  task start;
    begin
      vectors = 0;
      mismatches = 0;
      enables = 0;
      equals = 0;
      greaters = 0;
      lesses = 0;
    end
  endtask

  // outputs at the end of a step
  task compare;
    begin
      #step;
      vectors = vectors + 1;
      if (mapped !== expected) begin
        mismatches = mismatches + 1;
        if (mismatches <= 4)
          $display("mismatch at %0d ns: a %h b %h oe %b gate %b reset_b %b: %b, expected %b",
            $time, a, b, oe, gate, reset_b, mapped, expected);
      end
      enables = enables + (mapped[3] === 1'b1);
      equals = equals + (mapped[2] === 1'b1);
      greaters = greaters + (mapped[1] === 1'b1);
      lesses = lesses + (mapped[0] === 1'b1);
    end
  endtask

  task report(input [8*12-1:0] phase);
    $display("%0s %0d %0d %0d %0d %0d %0d", phase, vectors, mismatches, enables, equals, greaters, lesses);
  endtask

  task sweep(input [8*12-1:0] phase);
    integer k;
    begin
      start;
      for (k = 0; k < 256; k = k + 1) begin
        {a, b} = k;
        compare;
      end
      report(phase);
    end
  endtask

  initial begin
    a = 4'h5;
    b = 4'h5;
    oe = 1;
    gate = 1;
    reset_b = 0;
    start;
    compare;
    report("power_up");

    // clear wins over a transparent latch
    sweep("cleared");

    // latch transparent, then holding its high
    start;
    reset_b = 1;
    compare;
    report("release");
    sweep("open_high");
    start;
    gate = 0;
    compare;
    oe = 0;
    compare;
    report("close_high");
    sweep("held_high");

    // transparent low, then holding its low
    start;
    gate = 1;
    compare;
    report("open");
    sweep("open_low");
    start;
    gate = 0;
    compare;
    oe = 1;
    compare;
    report("close_low");
    sweep("held_low");

    // cleared while closed, and still low after the clear lifts
    start;
    gate = 1;
    compare;
    gate = 0;
    compare;
    reset_b = 0;
    compare;
    report("clear_held");
    sweep("cleared_held");
    start;
    reset_b = 1;
    compare;
    report("release");
    sweep("released");
    $finish;
  end
endmodule
