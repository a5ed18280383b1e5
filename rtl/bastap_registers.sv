// Register block

`timescale 1ps / 1ps

module bastap_registers (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        reg_write,
  input  logic [2:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  output logic [31:0] reg_rdata,
  input  logic [31:0] status,
  input  logic        dcc_locked,
  input  logic        dcc_fail,
  input  logic        restore_taps,
  output logic        enable,
  output logic        start,
  output logic [1:0]  pattern,
  output logic [2:0]  pre,
  output logic [4:0]  main,
  output logic [3:0]  post,
  output logic        tap_error,
  output logic        tap_write,
  output logic        taps_written,
  output logic [6:0]  dcc_code,
  output logic        dcc_manual,
  output logic        dcc_swap,
  output logic [31:0] fixed_word
);

  localparam logic [2:0] CTRL = 3'd0;
  localparam logic [2:0] TAPS = 3'd1;
  localparam logic [2:0] DCC = 3'd2;
  localparam logic [2:0] STATUS = 3'd3;
  localparam logic [2:0] WORD = 3'd4;

  localparam logic [1:0] PRBS7 = 2'd1;
  localparam logic [6:0] NOMINAL_CODE = 7'd64;
  localparam logic [2:0] RESET_PRE = 3'd2;
  localparam logic [4:0] RESET_MAIN = 5'd20;
  localparam logic [3:0] RESET_POST = 4'd8;
  localparam int MAX_UNITS = 32;

  // Count the tap units of a write, and accept it at 32 units or less
  logic [6:0] units;
  assign units = 7'(reg_wdata[2:0]) + 7'(reg_wdata[7:3]) + 7'(reg_wdata[11:8]);
  assign tap_write = reg_write && reg_addr == TAPS && units <= 7'(MAX_UNITS);

  // Store writes
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      enable <= 1'b0;
      start <= 1'b0;
      pattern <= PRBS7;
      pre <= RESET_PRE;
      main <= RESET_MAIN;
      post <= RESET_POST;
      tap_error <= 1'b0;
      taps_written <= 1'b0;
      dcc_code <= NOMINAL_CODE;
      dcc_manual <= 1'b0;
      dcc_swap <= 1'b0;
      fixed_word <= 32'd0;
    end else begin
      start <= 1'b0;

      // Go back to the reset taps after a TAPS time-out
      if (restore_taps) begin
        pre <= RESET_PRE;
        main <= RESET_MAIN;
        post <= RESET_POST;
      end

      if (reg_write) begin
        case (reg_addr)
          CTRL: begin
            enable <= reg_wdata[0];
            start <= reg_wdata[1] & reg_wdata[0];
            pattern <= reg_wdata[3:2];
            if (reg_wdata[1] & reg_wdata[0])
              taps_written <= 1'b0;
          end
          TAPS: begin
            // Refuse more than 32 units and keep the old codes
            if (tap_write) begin
              pre <= reg_wdata[2:0];
              main <= reg_wdata[7:3];
              post <= reg_wdata[11:8];
              tap_error <= 1'b0;
              taps_written <= 1'b1;
            end else begin
              tap_error <= 1'b1;
            end
          end
          DCC: begin
            dcc_code <= reg_wdata[6:0];
            dcc_manual <= reg_wdata[7];
            dcc_swap <= reg_wdata[8];
          end
          WORD: fixed_word <= reg_wdata;
          default: ;
        endcase
      end
    end
  end

  // Read back
  always_comb begin
    case (reg_addr)
      CTRL: reg_rdata = {28'd0, pattern, 1'b0, enable};
      TAPS: reg_rdata = {20'd0, post, main, pre};
      DCC: reg_rdata = {21'd0, dcc_fail, dcc_locked, dcc_swap, dcc_manual, dcc_code};
      STATUS: reg_rdata = status;
      WORD: reg_rdata = fixed_word;
      default: reg_rdata = 32'd0;
    endcase
  end

endmodule
