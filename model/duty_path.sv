// Duty path, real-number model

`timescale 1ps / 1ps

module duty_path #(
  parameter real   STEP_PS = 0.13,
  parameter real   ERROR_PS = 0.0,
  parameter real   SKEW_PS = 0.0,
  parameter real   OFFSET_PS = 0.0,
  parameter real   TAU_CYCLES = 1.6,
  parameter real   NOISE_PS = 0.0,
  parameter int    SEED = 1,
  parameter string TABLE = ""
) (
  input  logic       clk,
  input  logic [6:0] trim,
  input  logic       swap,
  output logic       dcc_up,
  output real        mismatch_ps
);

  localparam int NOMINAL_CODE = 64;

  // Path settings, loaded from the parameters and open to configure()
  real step_ps;
  real error_ps;
  real skew_ps;
  real offset_ps;
  real tau_cycles;
  real noise_ps;
  real table_ps [128];
  bit  use_table;

  real         averaged_ps;
  bit          settled;
  int unsigned noise_state;

  // Read a trim table of 128 values (ps at codes 0 to 127, one a line)
  task automatic read_table(input string path);
    int file;
    int found;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "duty_path: cannot open trim table %s", path);
    for (int code = 0; code < 128; code++) begin
      found = $fscanf(file, "%f\n", table_ps[code]);
      if (found != 1)
        $fatal(1, "duty_path: trim table %s ends at code %0d", path, code);
    end
    $fclose(file);
    use_table = 1'b1;
  endtask

  // Change the linear path while the simulation runs
  task automatic configure(input real step, input real error, input real skew, input real offset,
                           input real noise);
    step_ps = step;
    error_ps = error;
    skew_ps = skew;
    offset_ps = offset;
    noise_ps = noise;
    use_table = 1'b0;
  endtask

  initial begin
    step_ps = STEP_PS;
    error_ps = ERROR_PS;
    skew_ps = SKEW_PS;
    offset_ps = OFFSET_PS;
    tau_cycles = TAU_CYCLES;
    noise_ps = NOISE_PS;
    use_table = 1'b0;
    settled = 1'b0;
    averaged_ps = 0.0;
    dcc_up = 1'b0;
    noise_state = SEED == 0 ? 1 : SEED;
    if (TABLE != "")
      read_table(TABLE);
    assert (TAU_CYCLES > 0.0) else $fatal(1, "duty_path: TAU_CYCLES must be positive");
  end

  // Step the fixed-seed xorshift generator behind the decision noise
  function automatic int unsigned xorshift(input int unsigned state);
    int unsigned next;
    next = state ^ (state << 13);
    next = next ^ (next >> 17);
    return next ^ (next << 5);
  endfunction

  function automatic real uniform(input int unsigned state);
    return (real'(state) + 1.0) / 4294967297.0;
  endfunction

  // True UI mismatch of the data (even UI minus odd UI), which SWAP does not touch
  assign mismatch_ps = error_ps
                       + (use_table ? table_ps[trim] : step_ps * (real'(trim) - real'(NOMINAL_CODE)));

  // Average the replica through duty_rc and decide on each rising edge
  always @(posedge clk) begin : detector
    int unsigned first;
    int unsigned second;
    real replica_ps;
    real next_ps;
    real sample_ps;

    // Hold the decision until the logic leaves reset, and refuse a code that turns unknown later.
    // Each signal is tested on its own because Icarus 13 calls a known {trim, swap} unknown here.
    if ($isunknown(trim) || $isunknown(swap)) begin
      assert (!settled) else $error("duty_path: trim %b or swap %b is unknown after reset", trim, swap);
    end else begin
      replica_ps = (swap ? -mismatch_ps : mismatch_ps) + skew_ps;
      if (settled)
        next_ps = averaged_ps + (replica_ps - averaged_ps) * (1.0 - $exp(-1.0 / tau_cycles));
      else
        next_ps = replica_ps;
      sample_ps = next_ps + offset_ps;
      if (noise_ps > 0.0) begin
        // Box-Muller from two uniform draws
        first = xorshift(noise_state);
        second = xorshift(first);
        sample_ps += noise_ps * $sqrt(-2.0 * $ln(uniform(first))) * $cos(6.283185307179586 * uniform(second));
        noise_state <= second;
      end
      averaged_ps <= next_ps;
      settled <= 1'b1;
      dcc_up <= sample_ps < 0.0;
    end
  end

endmodule
