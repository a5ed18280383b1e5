// PRBS7 word generator

`timescale 1ps / 1ps

module prbs7_word #(
  parameter logic [6:0] SEED = 7'h7f
) (
  input  logic        clk,
  input  logic        rst_n,
  output logic [31:0] word
);

  // Extend seven bits, oldest in bit 0, by b[n] = b[n-6] ^ b[n-7] (x^7 + x^6 + 1).
  // Six bits are made at a time, because each needs only bits six and more back.
  function automatic logic [38:0] extend(input logic [6:0] history);
    logic [42:0] bits;
    bits = {36'b0, history};
    for (int n = 7; n < 39; n += 6)
      bits[n +: 6] = bits[n - 6 +: 6] ^ bits[n - 7 +: 6];
    return bits[38:0];
  endfunction

  // The seed is the first seven bits sent
  localparam logic [38:0] FIRST_BITS = extend(SEED);
  localparam logic [31:0] FIRST_WORD = FIRST_BITS[31:0];

  // Refuse the all-zero seed, which locks the generator
  if (SEED == 7'd0) begin : check_seed
    $error("prbs7_word: SEED must not be zero");
  end

  // Send bit 0 first
  always_ff @(posedge clk) begin
    if (!rst_n)
      word <= FIRST_WORD;
    else
      word <= 32'(extend(word[31:25]) >> 7);
  end

endmodule
