// Bring-up sequencer

`timescale 1ps / 1ps

module bastap_sequencer #(
  parameter int RESET_CYCLES = 4,
  parameter int SETTLE_CYCLES = 64,
  parameter int DCC_TIMEOUT = 4096,
  parameter int TAPS_TIMEOUT = 4096,
  parameter int TAPS_SETTLE_CYCLES = 64
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       start,
  input  logic       manual,
  input  logic       loop_done,
  input  logic       tap_write,
  input  logic       taps_written,
  output logic [2:0] state,
  output logic       clear,
  output logic       loop_start,
  output logic       loop_abort,
  output logic       loop_expire,
  output logic       restore_taps,
  output logic       timeout,
  output logic [2:0] timeout_state
);

  localparam logic [2:0] RESET = 3'd0;
  localparam logic [2:0] SETTLE = 3'd1;
  localparam logic [2:0] DCC = 3'd2;
  localparam logic [2:0] TAPS = 3'd3;
  localparam logic [2:0] MISSION = 3'd4;

  localparam int LONGEST = DCC_TIMEOUT > TAPS_TIMEOUT ? DCC_TIMEOUT : TAPS_TIMEOUT;
  localparam int COUNT_BITS = $clog2(LONGEST);

  // Every count and time-out must fit the step counter
  if (RESET_CYCLES < 1 || SETTLE_CYCLES < 1 || TAPS_SETTLE_CYCLES < 1 || DCC_TIMEOUT < 2
      || TAPS_TIMEOUT < 2) begin : check_counts
    $error("bastap_sequencer: every step must last at least one cycle and every time-out two");
  end
  if (RESET_CYCLES > LONGEST || SETTLE_CYCLES > LONGEST || TAPS_SETTLE_CYCLES > LONGEST) begin : check_width
    $error("bastap_sequencer: a fixed count is longer than the longest time-out");
  end

  // Cycles already spent in the step, and whether bring-up is under way
  logic [COUNT_BITS-1:0] count;
  logic                  running;
  logic                  taps_applied;

  // Decide when the step ends; only DCC and TAPS wait on an outside event
  logic       finished;
  logic       expired;
  logic [2:0] next_step;
  always_comb begin
    finished = 1'b0;
    expired = 1'b0;
    next_step = state;
    case (state)
      RESET: begin
        finished = count == COUNT_BITS'(RESET_CYCLES - 1);
        next_step = SETTLE;
      end
      SETTLE: begin
        finished = count == COUNT_BITS'(SETTLE_CYCLES - 1);
        next_step = DCC;
      end
      DCC: begin
        finished = manual || loop_done;
        expired = count == COUNT_BITS'(DCC_TIMEOUT - 1);
        next_step = TAPS;
      end
      TAPS: begin
        finished = taps_applied && count == COUNT_BITS'(TAPS_SETTLE_CYCLES - 1);
        expired = !taps_applied && !taps_written && !tap_write && count == COUNT_BITS'(TAPS_TIMEOUT - 1);
        next_step = MISSION;
      end
      default: ;
    endcase
  end

  // Put the reset taps back in the register on the edge that the TAPS time-out fires, so
  // that MISSION never applies a tap write from before the start
  assign restore_taps = enable && !start && running && state == TAPS && expired;

  // Step through bring-up
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      state <= RESET;
      running <= 1'b0;
      count <= '0;
      taps_applied <= 1'b0;
      clear <= 1'b0;
      loop_start <= 1'b0;
      loop_abort <= 1'b0;
      loop_expire <= 1'b0;
      timeout <= 1'b0;
      timeout_state <= RESET;
    end else begin
      clear <= 1'b0;
      loop_start <= 1'b0;
      loop_abort <= 1'b0;
      loop_expire <= 1'b0;

      if (!enable) begin
        // Drop back to RESET and stop the loop if it was calibrating
        loop_abort <= running && state == DCC;
        state <= RESET;
        running <= 1'b0;
        count <= '0;
        taps_applied <= 1'b0;
      end else if (start) begin
        state <= RESET;
        running <= 1'b1;
        count <= '0;
        taps_applied <= 1'b0;
        clear <= 1'b1;
        loop_abort <= running && state == DCC;
        timeout <= 1'b0;
        timeout_state <= RESET;
      end else if (running && state != MISSION) begin
        if (finished) begin
          loop_abort <= state == DCC && !loop_done;
          state <= next_step;
          count <= '0;
          loop_start <= next_step == DCC && !manual;
        end else if (expired) begin
          // Record the first time-out, put the safe setting in place and go on
          timeout <= 1'b1;
          if (!timeout)
            timeout_state <= state;
          loop_expire <= state == DCC;
          state <= next_step;
          count <= '0;
        end else if (state == TAPS && taps_written && !taps_applied) begin
          // Count the bias settling from the cycle that the written taps reach the driver
          taps_applied <= 1'b1;
          count <= '0;
        end else begin
          count <= count + 1'b1;
        end
      end
    end
  end

endmodule
