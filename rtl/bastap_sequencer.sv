// Bring-up sequencer

`timescale 1ps / 1ps

module bastap_sequencer #(
  parameter int RESET_CYCLES = 4,
  parameter int SETTLE_CYCLES = 64,
  parameter int TAPS_CYCLES = 64,
  parameter int RESET_TIMEOUT = 16,
  parameter int SETTLE_TIMEOUT = 128,
  parameter int DCC_TIMEOUT = 16384,
  parameter int TAPS_TIMEOUT = 256
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       start,
  input  logic       manual,
  input  logic       loop_done,
  output logic [2:0] state,
  output logic       clear,
  output logic       loop_start,
  output logic       loop_abort,
  output logic       timeout,
  output logic [2:0] timeout_state
);

  localparam logic [2:0] RESET = 3'd0;
  localparam logic [2:0] SETTLE = 3'd1;
  localparam logic [2:0] DCC = 3'd2;
  localparam logic [2:0] TAPS = 3'd3;
  localparam logic [2:0] MISSION = 3'd4;

  localparam int COUNT_BITS = 16;
  localparam logic [COUNT_BITS-1:0] COUNT_MAX = '1;

  // Every count and time-out must fit the step counter
  if (RESET_CYCLES < 1 || SETTLE_CYCLES < 1 || TAPS_CYCLES < 1) begin : check_cycles
    $error("bastap_sequencer: every step must last at least one cycle");
  end
  if (RESET_TIMEOUT < 1 || SETTLE_TIMEOUT < 1 || DCC_TIMEOUT < 1 || TAPS_TIMEOUT < 1
      || RESET_TIMEOUT > int'(COUNT_MAX) || SETTLE_TIMEOUT > int'(COUNT_MAX)
      || DCC_TIMEOUT > int'(COUNT_MAX) || TAPS_TIMEOUT > int'(COUNT_MAX)) begin : check_timeouts
    $error("bastap_sequencer: time-outs must lie between 1 and %0d cycles", int'(COUNT_MAX));
  end

  // Cycles already spent in the step, and whether bring-up is under way
  logic [COUNT_BITS-1:0] count;
  logic                  running;

  // Decide when the step ends
  logic       finished;
  logic       expired;
  logic [2:0] next_step;
  always_comb begin
    finished = 1'b0;
    expired = 1'b0;
    next_step = state;
    case (state)
      RESET: begin
        finished = count >= COUNT_BITS'(RESET_CYCLES - 1);
        expired = count >= COUNT_BITS'(RESET_TIMEOUT - 1);
        next_step = SETTLE;
      end
      SETTLE: begin
        finished = count >= COUNT_BITS'(SETTLE_CYCLES - 1);
        expired = count >= COUNT_BITS'(SETTLE_TIMEOUT - 1);
        next_step = DCC;
      end
      DCC: begin
        finished = manual || loop_done;
        expired = count >= COUNT_BITS'(DCC_TIMEOUT - 1);
        next_step = TAPS;
      end
      TAPS: begin
        finished = count >= COUNT_BITS'(TAPS_CYCLES - 1);
        expired = count >= COUNT_BITS'(TAPS_TIMEOUT - 1);
        next_step = MISSION;
      end
      default: ;
    endcase
  end

  // Step through bring-up
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      state <= RESET;
      running <= 1'b0;
      count <= '0;
      clear <= 1'b0;
      loop_start <= 1'b0;
      loop_abort <= 1'b0;
      timeout <= 1'b0;
      timeout_state <= RESET;
    end else begin
      clear <= 1'b0;
      loop_start <= 1'b0;
      loop_abort <= 1'b0;

      if (!enable) begin
        // Drop back to RESET and stop the loop if it was calibrating
        loop_abort <= running && state == DCC;
        state <= RESET;
        running <= 1'b0;
        count <= '0;
      end else if (start) begin
        state <= RESET;
        running <= 1'b1;
        count <= '0;
        clear <= 1'b1;
        loop_abort <= running && state == DCC;
        timeout <= 1'b0;
        timeout_state <= RESET;
      end else if (running && state != MISSION) begin
        if (finished || expired) begin
          // A time-out is recorded, and bring-up goes on to the next step
          if (!finished) begin
            timeout <= 1'b1;
            timeout_state <= state;
          end
          loop_abort <= state == DCC && !loop_done;
          state <= next_step;
          count <= '0;
          loop_start <= next_step == DCC && !manual;
        end else if (count != COUNT_MAX) begin
          count <= count + 1'b1;
        end
      end
    end
  end

endmodule
