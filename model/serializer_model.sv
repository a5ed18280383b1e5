// Serializer and tap lines

`timescale 1ps / 1fs

module serializer_model #(
  parameter real UI_PS = 40.0
) (
  input  logic        clk,
  input  logic [31:0] word,
  input  real         mismatch_ps,
  output logic        pre_line,
  output logic        main_line,
  output logic        post_line
);

  logic [31:0] sending;
  logic [31:0] next_word;

  initial begin
    pre_line = 1'b0;
    main_line = 1'b0;
    post_line = 1'b0;
    sending = '0;
    next_word = '0;
  end

  // Send each word in the cycle after it is taken, bit 0 first
  // Even slots last UI_PS plus half the mismatch and odd slots UI_PS less half, so
  // every word still takes 32 UIs.
  initial begin
    forever begin
      @(posedge clk);
      sending = next_word;
      next_word = word;
      for (int slot = 0; slot < 32; slot++) begin
        post_line = main_line;
        main_line = sending[slot];
        pre_line = slot < 31 ? sending[slot + 1] : next_word[0];
        if (slot < 31)
          #(UI_PS + (slot % 2 == 0 ? mismatch_ps / 2.0 : -mismatch_ps / 2.0));
      end
    end
  end

endmodule
