// PRBS7 word source for ngspice

`timescale 1ps / 1ps

module word_source_top (
  input  logic        clk,
  output logic [31:0] word
);

  // Hold reset for the first two rising edges. The word of the second edge is
  // the seed word, so the stream from there on is PRBS7 from its seed.
  logic [1:0] edges = 2'd0;
  logic       rst_n;

  always_ff @(posedge clk)
    if (edges != 2'd2)
      edges <= edges + 2'd1;

  assign rst_n = (edges == 2'd2);

  prbs7_word generator (
    .clk  (clk),
    .rst_n(rst_n),
    .word (word)
  );

endmodule
