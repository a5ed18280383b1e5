// Duty-cycle correction loop

`timescale 1ps / 1ps

module duty_loop #(
  parameter int WAIT_CYCLES = 16,
  parameter int SATURATION_STEPS = 8,
  parameter logic [6:0] NOMINAL_CODE = 7'd64
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       start,
  input  logic       abort,
  input  logic       expire,
  input  logic       dcc_up,
  output logic [6:0] trim,
  output logic       swap,
  output logic       done,
  output logic       locked,
  output logic       fail,
  output logic [6:0] lock_code_clear,
  output logic [6:0] lock_code_set
);

  localparam int WAIT_BITS = $clog2(WAIT_CYCLES + 1);
  localparam int RAIL_BITS = $clog2(SATURATION_STEPS + 1);
  localparam logic [6:0] TOP_CODE = 7'd127;

  if (WAIT_CYCLES < 1 || SATURATION_STEPS < 1) begin : check_parameters
    $error("duty_loop: WAIT_CYCLES and SATURATION_STEPS must be at least 1");
  end

  typedef enum logic [1:0] {IDLE, SETTLING, VOTING} phase_t;

  phase_t                 phase;
  logic [WAIT_BITS-1:0]   wait_count;
  logic [1:0]             samples;
  logic [1:0]             ones;
  logic [1:0]             reversals;
  logic                   moved;
  logic                   rising;
  logic [RAIL_BITS-1:0]   rail_steps;
  logic                   railed_clear;

  // Resynchronise the decision, because the comparator can resolve late near lock
  logic [1:0] sync;
  always_ff @(posedge clk) begin
    if (!rst_n)
      sync <= 2'b00;
    else
      sync <= {sync[0], dcc_up};
  end

  // Vote, then turn the decision into a direction; SWAP inverts it
  logic majority;
  logic up;
  logic at_rail;
  logic reversal;
  assign majority = (2'(ones) + 2'(sync[1])) >= 2'd2;
  assign up = majority ^ swap;
  assign at_rail = up ? trim == TOP_CODE : trim == 7'd0;
  assign reversal = moved && up != rising;

  // End a lock at the second reversal, or when the rail has refused enough steps
  logic saturated;
  logic frozen;
  assign saturated = at_rail && rail_steps == RAIL_BITS'(SATURATION_STEPS - 1);
  assign frozen = !at_rail && reversal && reversals == 2'd1;

  // Combine the two lock codes: a lone rail code wins, two rails at one end keep it, two
  // rails at opposite ends mean a stuck detector and give the nominal code, else the mean
  logic [6:0] mean_code;
  logic [6:0] result_code;
  assign mean_code = 7'((8'(lock_code_clear) + 8'(trim) + 8'd1) >> 1);
  always_comb begin
    if (railed_clear && !saturated)
      result_code = lock_code_clear;
    else if (!railed_clear && saturated)
      result_code = trim;
    else if (railed_clear && saturated)
      result_code = lock_code_clear == trim ? trim : NOMINAL_CODE;
    else
      result_code = mean_code;
  end

  always_ff @(posedge clk) begin
    if (!rst_n || clear) begin
      phase <= IDLE;
      trim <= NOMINAL_CODE;
      swap <= 1'b0;
      done <= 1'b0;
      locked <= 1'b0;
      fail <= 1'b0;
      lock_code_clear <= '0;
      lock_code_set <= '0;
      wait_count <= '0;
      samples <= '0;
      ones <= '0;
      reversals <= '0;
      moved <= 1'b0;
      rising <= 1'b0;
      rail_steps <= '0;
      railed_clear <= 1'b0;
    end else begin
      done <= 1'b0;

      if (expire) begin
        // Give up on the detector: nominal code, SWAP clear, fail set
        phase <= IDLE;
        trim <= NOMINAL_CODE;
        swap <= 1'b0;
        locked <= 1'b0;
        fail <= 1'b1;
      end else if (abort) begin
        // Stop where the code is, with the replica back in its mission polarity
        phase <= IDLE;
        swap <= 1'b0;
      end else if (start) begin
        phase <= SETTLING;
        trim <= NOMINAL_CODE;
        swap <= 1'b0;
        locked <= 1'b0;
        fail <= 1'b0;
        wait_count <= '0;
        samples <= '0;
        ones <= '0;
        reversals <= '0;
        moved <= 1'b0;
        rail_steps <= '0;
        railed_clear <= 1'b0;
      end else begin
        case (phase)
          SETTLING: begin
            // Wait for duty_rc after every step
            if (wait_count == WAIT_BITS'(WAIT_CYCLES - 1)) begin
              wait_count <= '0;
              phase <= VOTING;
            end else begin
              wait_count <= wait_count + 1'b1;
            end
          end

          VOTING: begin
            if (samples != 2'd2) begin
              samples <= samples + 2'd1;
              ones <= ones + 2'(sync[1]);
            end else begin
              samples <= '0;
              ones <= '0;
              phase <= SETTLING;

              if (saturated || frozen) begin
                reversals <= '0;
                moved <= 1'b0;
                rail_steps <= '0;
                if (!swap) begin
                  // Start the second lock from the nominal code with SWAP set
                  lock_code_clear <= trim;
                  railed_clear <= saturated;
                  trim <= NOMINAL_CODE;
                  swap <= 1'b1;
                end else begin
                  // Apply the result and hand back to the sequencer
                  lock_code_set <= trim;
                  trim <= result_code;
                  swap <= 1'b0;
                  locked <= !railed_clear && !saturated;
                  fail <= railed_clear || saturated;
                  done <= 1'b1;
                  phase <= IDLE;
                end
              end else if (at_rail) begin
                // Count the steps that the rail refuses
                rail_steps <= rail_steps + 1'b1;
                rising <= up;
                moved <= 1'b1;
              end else begin
                rail_steps <= '0;
                if (reversal)
                  reversals <= reversals + 2'd1;
                rising <= up;
                moved <= 1'b1;
                trim <= up ? trim + 7'd1 : trim - 7'd1;
              end
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
