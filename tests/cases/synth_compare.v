// Synthesis test case: a 4-bit comparator whose outputs an enable latch with clear gates
module synth_compare (
  input [3:0] a,
  input [3:0] b,
  input oe,
  input gate,
  input reset_b,
  output reg enable,
  output equal,
  output greater,
  output less
);

  always @*
    if (!reset_b)
      enable = 1'b0;
    else if (gate)
      enable = oe;

  assign equal = enable & (a == b);
  assign greater = enable & (a > b);
  assign less = enable & (a < b);

endmodule
