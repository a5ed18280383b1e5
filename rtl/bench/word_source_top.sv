// Logic word source for ngspice

`timescale 1ps / 1ps

module word_source_top (
  input  logic        clk,
  output logic [31:0] word
);

  // Hold reset for the first two rising edges. The word of the second edge is
  // the PRBS7 seed word, so the stream from there on is PRBS7 from its seed.
  logic [1:0] edges = 2'd0;
  logic       rst_n;

  always_ff @(posedge clk)
    if (edges != 2'd2)
      edges <= edges + 2'd1;

  assign rst_n = (edges == 2'd2);

  // Run the logic from its reset state, which sends PRBS7, with no register access
  bastap_logic slice_logic (
    .clk      (clk),
    .rst_n    (rst_n),
    .reg_write(1'b0),
    .reg_addr (3'd0),
    .reg_wdata(32'd0),
    .reg_rdata(),
    .dcc_up   (1'b0),
    .word     (word),
    .trim     (),
    .swap     (),
    .precode  (),
    .maincode (),
    .postcode ()
  );

endmodule
