// bastap logic top

`timescale 1ps / 1ps

module bastap_logic #(
  parameter int RESET_CYCLES = 4,
  parameter int SETTLE_CYCLES = 64,
  parameter int DCC_TIMEOUT = 4096,
  parameter int TAPS_TIMEOUT = 4096,
  parameter int TAPS_SETTLE_CYCLES = 64,
  parameter int WAIT_CYCLES = 16
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        reg_write,
  input  logic [2:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  output logic [31:0] reg_rdata,
  input  logic        dcc_up,
  output logic [31:0] word,
  output logic [6:0]  trim,
  output logic        swap,
  output logic [2:0]  precode,
  output logic [4:0]  maincode,
  output logic [3:0]  postcode
);

  localparam logic [2:0] DCC = 3'd2;
  localparam logic [2:0] TAPS = 3'd3;
  localparam logic [2:0] MISSION = 3'd4;

  localparam logic [1:0] FIXED = 2'd0;
  localparam logic [1:0] PRBS7 = 2'd1;
  localparam logic [1:0] PRBS31 = 2'd2;
  localparam logic [31:0] CLOCK_WORD = 32'h5555_5555;

  logic        enable;
  logic        start;
  logic [1:0]  pattern;
  logic [2:0]  pre;
  logic [4:0]  main;
  logic [3:0]  post;
  logic        tap_error;
  logic        tap_write;
  logic        taps_written;
  logic [6:0]  dcc_code;
  logic        dcc_manual;
  logic        dcc_swap;
  logic [31:0] fixed_word;
  logic [31:0] status;

  logic [2:0]  state;
  logic        clear;
  logic        loop_start;
  logic        loop_abort;
  logic        loop_expire;
  logic        restore_taps;
  logic        timeout;
  logic [2:0]  timeout_state;

  logic [6:0]  loop_trim;
  logic        loop_swap;
  logic        loop_done;
  logic        loop_locked;
  logic        loop_fail;
  logic [6:0]  lock_code_clear;
  logic [6:0]  lock_code_set;
  logic        dcc_locked;
  logic        dcc_fail;

  logic [31:0] prbs7;
  logic [31:0] prbs31;

  bastap_registers registers (
    .clk         (clk),
    .rst_n       (rst_n),
    .reg_write   (reg_write),
    .reg_addr    (reg_addr),
    .reg_wdata   (reg_wdata),
    .reg_rdata   (reg_rdata),
    .status      (status),
    .dcc_locked  (dcc_locked),
    .dcc_fail    (dcc_fail),
    .restore_taps(restore_taps),
    .enable      (enable),
    .start       (start),
    .pattern     (pattern),
    .pre         (pre),
    .main        (main),
    .post        (post),
    .tap_error   (tap_error),
    .tap_write   (tap_write),
    .taps_written(taps_written),
    .dcc_code    (dcc_code),
    .dcc_manual  (dcc_manual),
    .dcc_swap    (dcc_swap),
    .fixed_word  (fixed_word)
  );

  bastap_sequencer #(
    .RESET_CYCLES      (RESET_CYCLES),
    .SETTLE_CYCLES     (SETTLE_CYCLES),
    .DCC_TIMEOUT       (DCC_TIMEOUT),
    .TAPS_TIMEOUT      (TAPS_TIMEOUT),
    .TAPS_SETTLE_CYCLES(TAPS_SETTLE_CYCLES)
  ) sequencer (
    .clk          (clk),
    .rst_n        (rst_n),
    .enable       (enable),
    .start        (start),
    .manual       (dcc_manual),
    .loop_done    (loop_done),
    .tap_write    (tap_write),
    .taps_written (taps_written),
    .state        (state),
    .clear        (clear),
    .loop_start   (loop_start),
    .loop_abort   (loop_abort),
    .loop_expire  (loop_expire),
    .restore_taps (restore_taps),
    .timeout      (timeout),
    .timeout_state(timeout_state)
  );

  duty_loop #(
    .WAIT_CYCLES(WAIT_CYCLES)
  ) loop (
    .clk            (clk),
    .rst_n          (rst_n),
    .clear          (clear),
    .start          (loop_start),
    .abort          (loop_abort),
    .expire         (loop_expire),
    .dcc_up         (dcc_up),
    .trim           (loop_trim),
    .swap           (loop_swap),
    .done           (loop_done),
    .locked         (loop_locked),
    .fail           (loop_fail),
    .lock_code_clear(lock_code_clear),
    .lock_code_set  (lock_code_set)
  );

  prbs7_word prbs7_generator (
    .clk  (clk),
    .rst_n(rst_n),
    .word (prbs7)
  );

  prbs31_word prbs31_generator (
    .clk  (clk),
    .rst_n(rst_n),
    .word (prbs31)
  );

  assign dcc_locked = loop_locked;
  assign dcc_fail = loop_fail;

  // Read back the applied trim and swap in the top byte
  assign status = {swap, trim, timeout_state, lock_code_set, lock_code_clear,
                   dcc_locked, dcc_fail, tap_error, timeout, state};

  // Pick the word; the DCC step always sends the clock pattern
  always_comb begin
    if (state == DCC)
      word = CLOCK_WORD;
    else begin
      case (pattern)
        FIXED: word = fixed_word;
        PRBS7: word = prbs7;
        PRBS31: word = prbs31;
        default: word = CLOCK_WORD;
      endcase
    end
  end

  // Take the trim from the loop unless the DCC register is in manual
  assign trim = dcc_manual ? dcc_code : loop_trim;
  assign swap = dcc_manual ? dcc_swap : loop_swap;

  // Apply the taps once the host has written them in this bring-up, or in MISSION
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      precode <= 3'd2;
      maincode <= 5'd20;
      postcode <= 4'd8;
    end else if ((state == TAPS && taps_written) || state == MISSION) begin
      precode <= pre;
      maincode <= main;
      postcode <= post;
    end
  end

endmodule
