// PRBS31 word generator

`timescale 1ps / 1ps

module prbs31_word #(
  parameter logic [30:0] SEED = 31'h7fff_ffff
) (
  input  logic        clk,
  input  logic        rst_n,
  output logic [31:0] word
);

  // Extend 31 bits, oldest in bit 0, by b[n] = b[n-28] ^ b[n-31] (x^31 + x^28 + 1).
  // Up to 28 bits are made at a time, because each needs only bits 28 and more back.
  function automatic logic [62:0] extend(input logic [30:0] history);
    logic [86:0] bits;
    bits = {56'b0, history};
    for (int n = 31; n < 63; n += 28)
      bits[n +: 28] = bits[n - 28 +: 28] ^ bits[n - 31 +: 28];
    return bits[62:0];
  endfunction

  // The seed is the first 31 bits sent
  localparam logic [62:0] FIRST_BITS = extend(SEED);
  localparam logic [31:0] FIRST_WORD = FIRST_BITS[31:0];

  // Refuse the all-zero seed, which locks the generator
  if (SEED == 31'd0) begin : check_seed
    $error("prbs31_word: SEED must not be zero");
  end

  // Send bit 0 first
  always_ff @(posedge clk) begin
    if (!rst_n)
      word <= FIRST_WORD;
    else
      word <= 32'(extend(word[31:1]) >> 31);
  end

endmodule
