// PRBS7 word generator

`timescale 1ps / 1ps

module prbs7_word #(
  parameter logic [6:0] SEED = 7'h7f
) (
  input  logic        clk,
  input  logic        rst_n,
  output logic [31:0] word
);

  // Bit 0 of a word is sent first. Bit 0 of history is the oldest of the seven
  // bits sent last, and every new bit is b[n] = b[n-6] ^ b[n-7] (x^7 + x^6 + 1).
  function automatic logic [31:0] next_word(input logic [6:0] history);
    logic [38:0] bits;
    bits = {32'b0, history};
    for (int n = 7; n < 39; n++)
      bits[n] = bits[n - 6] ^ bits[n - 7];
    return bits[38:7];
  endfunction

  // The seed is the first seven bits sent
  function automatic logic [31:0] first_word(input logic [6:0] seed);
    logic [24:0] after_seed;
    after_seed = 25'(next_word(seed));
    return {after_seed, seed};
  endfunction

  localparam logic [31:0] FIRST_WORD = first_word(SEED);

  // Refuse the all-zero seed, which locks the generator
  if (SEED == 7'd0) begin : check_seed
    $error("prbs7_word: SEED must not be zero");
  end

  always_ff @(posedge clk) begin
    if (!rst_n)
      word <= FIRST_WORD;
    else
      word <= next_word(word[31:25]);
  end

endmodule
