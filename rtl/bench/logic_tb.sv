// Logic testbench around the duty path model

`timescale 1ps / 1ps

module logic_tb;

  localparam logic [2:0] CTRL = 3'd0;
  localparam logic [2:0] TAPS = 3'd1;
  localparam logic [2:0] DCC = 3'd2;
  localparam logic [2:0] STATUS = 3'd3;
  localparam logic [2:0] WORD = 3'd4;

  localparam logic [2:0] RESET_STATE = 3'd0;
  localparam logic [2:0] SETTLE_STATE = 3'd1;
  localparam logic [2:0] DCC_STATE = 3'd2;
  localparam logic [2:0] TAPS_STATE = 3'd3;
  localparam logic [2:0] MISSION_STATE = 3'd4;

  localparam logic [31:0] START_PRBS7 = 32'h7;
  localparam logic [31:0] CLOCK_WORD = 32'h5555_5555;
  localparam logic [31:0] RESET_TAPS = 32'h8a2;
  localparam int BRING_UP_CYCLES = 20000;

  // Product time-outs and the TAPS settling count, as bastap_logic sets them by default
  localparam int DCC_TIMEOUT = 4096;
  localparam int TAPS_TIMEOUT = 4096;
  localparam int TAPS_SETTLE_CYCLES = 64;

  // Corners of the duty path: trim step (ps a code) and untrimmed UI mismatch at code 64 (ps)
  localparam int CORNERS = 3;
  string corner_name [CORNERS] = '{"tt", "ss", "ff"};
  real   corner_step [CORNERS] = '{0.125, 0.282, 0.081};
  real   corner_error [CORNERS] = '{-0.53, 1.36, -0.70};

  // Range of the 16 mismatch seeds: untrimmed extremes and largest detector error (ps)
  real   seed_error_low [CORNERS] = '{-3.75, -7.85, -0.69};
  real   seed_error_high [CORNERS] = '{0.92, 2.29, 2.70};
  real   seed_detector [CORNERS] = '{2.5, 3.1, 2.1};

  logic        clk = 1'b0;
  logic        rst_n;
  logic        reg_write;
  logic [2:0]  reg_addr;
  logic [31:0] reg_wdata;
  wire  [31:0] reg_rdata;
  logic        dcc_up;
  wire  [31:0] word;
  wire  [6:0]  trim;
  wire         swap;
  wire  [2:0]  precode;
  wire  [4:0]  maincode;
  wire  [3:0]  postcode;
  wire  [2:0]  state;

  always #640 clk = ~clk;

  bastap_logic dut (
    .clk(clk), .rst_n(rst_n), .reg_write(reg_write), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata), .dcc_up(dcc_up), .word(word), .trim(trim), .swap(swap), .precode(precode),
    .maincode(maincode), .postcode(postcode)
  );

  assign state = dut.state;

  // Duty paths: a linear one and a tabled one
  logic path_up;
  logic table_up;
  real  path_mismatch;
  real  table_mismatch;

  duty_path path (
    .clk(clk), .trim(trim), .swap(swap), .dcc_up(path_up), .mismatch_ps(path_mismatch)
  );

  duty_path #(
    .TABLE("tests/cases/trim_table_msb_back.txt"),
    .ERROR_PS(0.45),
    .SKEW_PS(0.4),
    .OFFSET_PS(-0.9)
  ) table_path (
    .clk(clk), .trim(trim), .swap(swap), .dcc_up(table_up), .mismatch_ps(table_mismatch)
  );

  // Detector behind DCC_UP: a duty path, or a held detector that never gives a normal lock
  typedef enum int {LINEAR, TABLED, STUCK_HIGH, STUCK_LOW, ONCE_REVERSING} detector_t;
  detector_t detector = LINEAR;
  logic      reversed = 1'b0;

  // Reverse once, on the first cycle at code 0, and never again
  always @(posedge clk)
    if (detector == ONCE_REVERSING && trim === 7'd0)
      reversed <= 1'b1;

  always_comb begin
    case (detector)
      TABLED: dcc_up = table_up;
      STUCK_HIGH: dcc_up = 1'b1;
      STUCK_LOW: dcc_up = 1'b0;
      ONCE_REVERSING: dcc_up = reversed;
      default: dcc_up = path_up;
    endcase
  end

  // Host behaviour during bring-up: never write TAPS, write it at once after the start,
  // or write it once it reads the TAPS step in STATUS
  typedef enum int {NEVER, AFTER_START, IN_TAPS} host_t;
  host_t       host = IN_TAPS;
  logic [31:0] host_taps = {20'd0, 4'd9, 5'd22, 3'd1};

  // The lane's word source, started by its own clock
  logic        source_on = 1'b0;
  wire  [31:0] source_word;

  word_source_top source (.clk(clk & source_on), .word(source_word));

  // Count the cycles in each state and watch the word and swap
  int  state_cycles [8];
  int  clock_word_misses;
  bit  swap_seen;

  always @(posedge clk) begin
    #1;
    if (!$isunknown(state))
      state_cycles[state]++;
    if (state == DCC_STATE && word !== CLOCK_WORD)
      clock_word_misses++;
    if (swap === 1'b1)
      swap_seen = 1'b1;
  end

  // Compare the read-back in STATUS[31:24] with the trim and swap pins whenever STATUS is addressed
  int  readback_misses;
  bit  readback_swap_seen;

  always @(posedge clk) begin
    #1;
    if (reg_addr == STATUS && !$isunknown({trim, swap})) begin
      if (reg_rdata[31:24] !== {swap, trim})
        readback_misses++;
      if (reg_rdata[31] === 1'b1)
        readback_swap_seen = 1'b1;
    end
  end

  // Case bookkeeping
  int    failures = 0;
  int    case_misses;
  string case_notes;

  task automatic begin_case();
    case_misses = 0;
    case_notes = "";
    readback_misses = 0;
  endtask

  task automatic expect_that(input bit condition, input string what);
    if (!condition) begin
      case_misses++;
      case_notes = {case_notes, " [", what, "]"};
    end
  endtask

  // Check a STATUS value read at the end of a case against the pins, and the watch during the case
  task automatic expect_readback(input logic [31:0] status);
    expect_that(status[30:24] === trim, "trim read-back differs from the pins");
    expect_that(status[31] === swap, "swap read-back differs from the pin");
    expect_that(readback_misses == 0, "read-back differed from the pins during the case");
  endtask

  task automatic end_case(input string name, input string figures);
    if (case_misses == 0) begin
      $display("case %s: pass %s", name, figures);
    end else begin
      failures++;
      $display("case %s: FAIL %s%s", name, figures, case_notes);
    end
  endtask

  // Register access
  task automatic write_register(input logic [2:0] address, input logic [31:0] data);
    @(negedge clk);
    reg_write = 1'b1;
    reg_addr = address;
    reg_wdata = data;
    @(negedge clk);
    reg_write = 1'b0;
    reg_addr = STATUS;
  endtask

  task automatic read_register(input logic [2:0] address, output logic [31:0] data);
    @(negedge clk);
    reg_addr = address;
    #1 data = reg_rdata;
    reg_addr = STATUS;
  endtask

  task automatic reset_slice();
    @(negedge clk);
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
  endtask

  // Start bring-up, play the host, and wait for MISSION
  task automatic bring_up(input int limit, output bit reached, output int cycles);
    realtime started;
    bit      written;

    clock_word_misses = 0;
    swap_seen = 1'b0;
    readback_swap_seen = 1'b0;
    reversed = 1'b0;
    write_register(CTRL, START_PRBS7);
    started = $realtime;
    for (int s = 0; s < 8; s++)
      state_cycles[s] = 0;
    written = 1'b0;
    if (host == AFTER_START) begin
      write_register(TAPS, host_taps);
      written = 1'b1;
    end
    reached = 1'b0;
    cycles = 0;
    while (cycles < limit) begin
      @(posedge clk);
      #2;
      cycles = int'(($realtime - started) / 1280.0);
      if (state == MISSION_STATE) begin
        reached = 1'b1;
        break;
      end
      if (host == IN_TAPS && !written && state == TAPS_STATE) begin
        write_register(TAPS, host_taps);
        written = 1'b1;
      end
    end
  endtask

  // Collect consecutive words, from the current one on
  bit sent [4096];

  task automatic capture(input int count);
    for (int w = 0; w < count; w++) begin
      #1;
      for (int k = 0; k < 32; k++)
        sent[32 * w + k] = word[k];
      @(posedge clk);
    end
  endtask

  // Count the bits that break b[n] = b[n-tap] ^ b[n-degree]
  function automatic int recurrence_errors(input int count, input int degree, input int tap);
    int errors;
    errors = 0;
    for (int n = degree; n < count; n++)
      if (sent[n] != (sent[n - tap] ^ sent[n - degree]))
        errors++;
    return errors;
  endfunction

  function automatic int ones(input int count);
    int total;
    total = 0;
    for (int n = 0; n < count; n++)
      total += sent[n];
    return total;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Run one bring-up on a linear path and check the double lock
  task automatic duty_case(input string name, input real step, input real error, input real skew,
                           input real offset, input real noise);
    bit          reached;
    int          cycles;
    logic [31:0] status;
    logic [31:0] dcc;
    logic [6:0]  lock_clear;
    logic [6:0]  lock_set;
    real         ideal_clear;
    real         ideal_set;
    real         tolerance;
    string       figures;

    begin_case();
    detector = LINEAR;
    path.configure(step, error, skew, offset, noise);
    reset_slice();
    bring_up(BRING_UP_CYCLES, reached, cycles);
    read_register(STATUS, status);
    read_register(DCC, dcc);
    lock_clear = status[13:7];
    lock_set = status[20:14];

    // The clear lock settles where the replica reads -(skew + offset), the set lock at +(skew + offset)
    ideal_clear = 64.0 + (-(skew + offset) - error) / step;
    ideal_set = 64.0 + ((skew + offset) - error) / step;
    tolerance = 1.5 * step + 2.0 * noise + 1e-9;

    expect_that(reached, "MISSION not reached");
    expect_that(status[3] == 1'b0, "time-out");
    expect_that(status[5] == 1'b0 && dcc[10] == 1'b0, "fail set");
    expect_that(status[6] == 1'b1 && dcc[9] == 1'b1, "not locked");
    expect_that(swap == 1'b0, "SWAP left set");
    expect_that(swap_seen, "no lock with SWAP set");
    expect_that(readback_swap_seen, "SWAP never read back set");
    expect_readback(status);
    expect_that(clock_word_misses == 0, "word not the clock pattern during DCC");
    expect_that(magnitude(path_mismatch) <= tolerance, "residual mismatch over 1.5 steps");
    if (noise == 0.0) begin
      expect_that(magnitude(real'(lock_clear) - ideal_clear) <= 1.0 + 1e-9, "SWAP-clear lock code off");
      expect_that(magnitude(real'(lock_set) - ideal_set) <= 1.0 + 1e-9, "SWAP-set lock code off");
      expect_that(trim == 7'((8'(lock_clear) + 8'(lock_set) + 8'd1) >> 1), "trim is not the mean");
    end
    $sformat(figures, "(codes %0d and %0d, ideal %.1f and %.1f, trim %0d, residual %.3f ps, DCC %0d cycles)",
             lock_clear, lock_set, ideal_clear, ideal_set, trim, path_mismatch, state_cycles[DCC_STATE]);
    end_case(name, figures);
  endtask

  // Run one bring-up that must end at a rail code with fail set
  task automatic rail_case(input string name, input real step, input real error, input real offset,
                           input logic [6:0] rail, input bit other_locks);
    bit          reached;
    int          cycles;
    logic [31:0] status;
    logic [6:0]  lock_clear;
    logic [6:0]  lock_set;
    real         rail_residual;
    string       figures;

    begin_case();
    detector = LINEAR;
    path.configure(step, error, 0.0, offset, 0.0);
    reset_slice();
    bring_up(BRING_UP_CYCLES, reached, cycles);
    read_register(STATUS, status);
    lock_clear = status[13:7];
    lock_set = status[20:14];
    rail_residual = error + step * (real'(rail) - 64.0);

    expect_that(reached, "MISSION not reached");
    expect_that(status[3] == 1'b0, "time-out");
    expect_that(status[5] == 1'b1, "fail not set");
    expect_that(status[6] == 1'b0, "locked set");
    expect_that(trim == rail, "rail code not kept");
    expect_that(swap == 1'b0, "SWAP left set");
    expect_that(magnitude(path_mismatch - rail_residual) < 1e-9, "residual is not the rail's");
    expect_readback(status);
    expect_that(lock_clear == rail || lock_set == rail, "no lock at the rail");
    if (other_locks)
      expect_that(lock_clear != rail || lock_set != rail, "both locks railed");
    else
      expect_that(lock_clear == rail && lock_set == rail, "a lock left the rail");
    $sformat(figures, "(codes %0d and %0d, trim %0d, residual %.3f ps, DCC %0d cycles)",
             lock_clear, lock_set, trim, path_mismatch, state_cycles[DCC_STATE]);
    end_case(name, figures);
  endtask

  // Run one bring-up whose locks rail at opposite ends, which must give mid code with fail set
  task automatic opposite_rails_case(input string name, input detector_t held, input real offset,
                                     input logic [6:0] rail_clear);
    bit          reached;
    int          cycles;
    logic [31:0] status;
    logic [31:0] dcc;
    string       figures;

    begin_case();
    detector = held;
    path.configure(0.125, -0.53, 0.0, offset, 0.0);
    reset_slice();
    bring_up(BRING_UP_CYCLES, reached, cycles);
    read_register(STATUS, status);
    read_register(DCC, dcc);
    expect_that(reached, "MISSION not reached");
    expect_that(status[3] == 1'b0, "time-out");
    expect_that(status[13:7] == rail_clear && status[20:14] == 7'd127 - rail_clear, "locks not at opposite rails");
    expect_that(trim == 7'd64, "mid code not applied");
    expect_that(status[5] == 1'b1 && dcc[10] == 1'b1, "fail not set");
    expect_readback(status);
    expect_that(status[6] == 1'b0, "locked set");
    expect_that(swap == 1'b0, "SWAP left set");
    expect_that(state_cycles[DCC_STATE] < DCC_TIMEOUT, "DCC not ended by the loop");
    expect_that(precode == host_taps[2:0] && maincode == host_taps[7:3] && postcode == host_taps[11:8],
                "host taps not applied");
    $sformat(figures, "(codes %0d and %0d, trim %0d, DCC %0d cycles)", status[13:7], status[20:14], trim,
             state_cycles[DCC_STATE]);
    end_case(name, figures);
    detector = LINEAR;
  endtask

  int          errors;
  bit          reached;
  int          cycles;
  logic [31:0] value;
  logic [31:0] status;
  logic [31:0] dcc;
  string       figures;
  real         span;
  real         error;

  initial begin
    rst_n = 1'b0;
    reg_write = 1'b0;
    reg_addr = STATUS;
    reg_wdata = 32'd0;
    for (int s = 0; s < 8; s++)
      state_cycles[s] = 0;
    clock_word_misses = 0;
    swap_seen = 1'b0;
    $display("logic bench: starting");

    // Reset values
    begin_case();
    reset_slice();
    read_register(CTRL, value);
    expect_that(value == 32'h4, "CTRL");
    read_register(TAPS, value);
    expect_that(value == RESET_TAPS, "TAPS");
    read_register(DCC, value);
    expect_that(value == 32'd64, "DCC");
    read_register(STATUS, value);
    expect_that(value == 32'h4000_0000, "STATUS");
    read_register(WORD, value);
    expect_that(value == 32'd0, "WORD");
    expect_that(trim == 7'd64 && swap == 1'b0, "trim and swap");
    expect_that(precode == 3'd2 && maincode == 5'd20 && postcode == 4'd8, "tap codes");
    end_case("reset_values", "");

    // PRBS7 from reset
    begin_case();
    reset_slice();
    capture(40);
    expect_that(sent[0] && sent[1] && sent[2] && sent[3] && sent[4] && sent[5] && sent[6], "seed word");
    errors = recurrence_errors(1280, 7, 6);
    expect_that(errors == 0, "recurrence");
    expect_that(recurrence_errors(1280, 7, 5) > 0, "x^7 + x^5 + 1 also fits");
    for (int n = 127; n < 1280; n++)
      if (sent[n] != sent[n - 127])
        errors++;
    expect_that(errors == 0, "period");
    expect_that(ones(127) == 64, "ones in a period");
    $sformat(figures, "(1280 bits, %0d break x^7 + x^6 + 1 or the period)", errors);
    end_case("prbs7_polynomial", figures);

    // PRBS31
    begin_case();
    write_register(CTRL, 32'h8);
    capture(100);
    errors = recurrence_errors(3200, 31, 28);
    expect_that(errors == 0, "recurrence");
    expect_that(recurrence_errors(3200, 7, 6) > 0, "PRBS7 also fits");
    expect_that(ones(3200) > 1400 && ones(3200) < 1800, "balance");
    $sformat(figures, "(3200 bits, %0d break x^31 + x^28 + 1, %0d ones)", errors, ones(3200));
    end_case("prbs31_polynomial", figures);

    // Clock and fixed words
    begin_case();
    write_register(CTRL, 32'hc);
    @(negedge clk);
    expect_that(word == CLOCK_WORD, "clock pattern");
    write_register(WORD, 32'h1234_abcd);
    write_register(CTRL, 32'h0);
    @(negedge clk);
    expect_that(word == 32'h1234_abcd, "fixed word");
    end_case("clock_and_fixed_words", "");

    // Refused tap writes keep the old codes, in reset and in MISSION
    begin_case();
    reset_slice();
    write_register(TAPS, {20'd0, 4'd15, 5'd31, 3'd7});
    read_register(TAPS, value);
    read_register(STATUS, status);
    expect_that(value == RESET_TAPS, "53 units stored");
    expect_that(status[4] == 1'b1, "tap_error not set");
    path.configure(0.13, 0.0, 0.0, 0.0, 0.0);
    host = NEVER;
    bring_up(BRING_UP_CYCLES, reached, cycles);
    host = IN_TAPS;
    expect_that(reached, "MISSION not reached");
    expect_that(precode == 3'd2 && maincode == 5'd20 && postcode == 4'd8, "codes lost");
    write_register(TAPS, {20'd0, 4'd8, 5'd24, 3'd1});
    read_register(TAPS, value);
    read_register(STATUS, status);
    expect_that(value == RESET_TAPS && status[4] == 1'b1, "33 units taken");
    expect_that(precode == 3'd2 && maincode == 5'd20 && postcode == 4'd8, "codes lost");
    write_register(TAPS, {20'd0, 4'd8, 5'd20, 3'd4});
    read_register(TAPS, value);
    read_register(STATUS, status);
    expect_that(value == 32'h8a4 && status[4] == 1'b0, "32 units refused");
    @(negedge clk);
    expect_that(precode == 3'd4 && maincode == 5'd20 && postcode == 4'd8, "32 units not applied");
    write_register(TAPS, {20'd0, 4'd15, 5'd31, 3'd7});
    read_register(TAPS, value);
    read_register(STATUS, status);
    expect_that(value == 32'h8a4 && status[4] == 1'b1, "53 units taken in MISSION");
    expect_that(precode == 3'd4 && maincode == 5'd20 && postcode == 4'd8, "codes lost");
    end_case("refused_tap_write", "");

    // Bring-up at each corner, the host writing the taps once it sees TAPS
    for (int c = 0; c < CORNERS; c++) begin
      begin_case();
      detector = LINEAR;
      path.configure(corner_step[c], corner_error[c], 0.5, 0.8, 0.0);
      reset_slice();
      host_taps = {20'd0, 4'd6, 5'd22, 3'd0};
      bring_up(BRING_UP_CYCLES, reached, cycles);
      read_register(STATUS, status);
      expect_that(reached, "MISSION not reached");
      expect_that(state_cycles[RESET_STATE] == 4, "RESET is not 4 cycles");
      expect_that(state_cycles[SETTLE_STATE] == 64, "SETTLE is not 64 cycles");
      expect_that(state_cycles[TAPS_STATE] == TAPS_SETTLE_CYCLES + 2, "TAPS is not the write and 64 cycles");
      expect_that(status[3] == 1'b0 && status[5] == 1'b0 && status[6] == 1'b1, "flags");
      expect_that(clock_word_misses == 0, "word not the clock pattern during DCC");
      expect_that(precode == 3'd0 && maincode == 5'd22 && postcode == 4'd6, "taps not applied");
      expect_that(magnitude(path_mismatch) <= 1.5 * corner_step[c] + 1e-9, "residual over 1.5 steps");
      expect_readback(status);
      capture(8);
      expect_that(recurrence_errors(256, 7, 6) == 0, "PRBS7 not back in MISSION");
      $sformat(figures, "(untrimmed %s%.2f ps, trim %0d, residual %.3f ps, DCC %0d cycles, TAPS %0d, %0d to MISSION)",
               corner_error[c] < 0.0 ? "-" : "+", magnitude(corner_error[c]), trim, path_mismatch, state_cycles[DCC_STATE], state_cycles[TAPS_STATE], cycles);
      end_case({"bring_up_", corner_name[c]}, figures);
    end
    host_taps = {20'd0, 4'd9, 5'd22, 3'd1};

    // A tap write right after the start counts, and TAPS only lets the bias settle
    begin_case();
    detector = LINEAR;
    path.configure(0.125, -0.53, 0.5, 0.8, 0.0);
    reset_slice();
    host = AFTER_START;
    bring_up(BRING_UP_CYCLES, reached, cycles);
    host = IN_TAPS;
    read_register(STATUS, status);
    expect_that(reached, "MISSION not reached");
    expect_that(status[3] == 1'b0, "time-out");
    expect_that(state_cycles[TAPS_STATE] == TAPS_SETTLE_CYCLES + 1, "TAPS is not 65 cycles");
    expect_that(precode == 3'd1 && maincode == 5'd22 && postcode == 4'd9, "taps not applied");
    $sformat(figures, "(TAPS %0d cycles)", state_cycles[TAPS_STATE]);
    end_case("taps_written_after_start", figures);

    // Convergence across the trim range, for both signs of error and offset
    for (int c = 0; c < CORNERS; c++) begin
      span = 0.8 * (63.0 * corner_step[c] - 1.7);
      for (int e = -2; e <= 2; e++) begin
        for (int o = -1; o <= 1; o += 2) begin
          $sformat(figures, "converge_%s_error_%s%.2f_offset_%s%.1f", corner_name[c], e < 0 ? "-" : "+",
                   magnitude(span * e / 2.0), o < 0 ? "-" : "+", 1.2);
          duty_case(figures, corner_step[c], span * e / 2.0, 0.5, 1.2 * o, 0.0);
        end
      end
    end

    // The mismatch seeds' range: each untrimmed extreme with the largest detector error of each sign
    for (int c = 0; c < CORNERS; c++)
      for (int e = 0; e < 2; e++)
        for (int d = -1; d <= 1; d += 2) begin
          error = e == 0 ? seed_error_low[c] : seed_error_high[c];
          $sformat(figures, "seed_range_%s_error_%s%.2f_detector_%s%.1f", corner_name[c], error < 0.0 ? "-" : "+",
                   magnitude(error), d < 0 ? "-" : "+", seed_detector[c]);
          duty_case(figures, corner_step[c], error, 0.5, d * seed_detector[c] - 0.5, 0.0);
        end

    // Decision noise against the majority vote
    duty_case("converge_tt_noise_0.15ps", 0.13, 2.0, 0.5, -1.0, 0.15);
    duty_case("converge_ss_noise_0.2ps", 0.2, -4.0, -0.6, 1.5, 0.2);

    // Nonmonotonic trim table
    begin_case();
    detector = TABLED;
    reset_slice();
    bring_up(BRING_UP_CYCLES, reached, cycles);
    read_register(STATUS, status);
    expect_that(reached, "MISSION not reached");
    expect_that(status[5] == 1'b0 && status[6] == 1'b1, "flags");
    expect_that(magnitude(table_mismatch) <= 1.5 * 0.2 + 0.33 / 2.0 + 1e-9, "residual over 1.5 steps and half the backward step");
    $sformat(figures, "(codes %0d and %0d, trim %0d, residual %.3f ps)", status[13:7], status[20:14],
             trim, table_mismatch);
    end_case("converge_table_msb_back", figures);
    detector = LINEAR;

    // Design review finding 9 and its mirror images: one lock rails, the rail code is kept
    rail_case("finding9_ff_5.5ps_offset_+1.2", 0.07, -5.5, 1.2, 7'd127, 1'b1);
    rail_case("finding9_ff_5.5ps_offset_-1.2", 0.07, -5.5, -1.2, 7'd127, 1'b1);
    rail_case("finding9_ff_-5.5ps_offset_-1.2", 0.07, 5.5, -1.2, 7'd0, 1'b1);

    // Unreachable errors: both locks rail at one end, fail is raised and the rail code kept
    rail_case("unreachable_tt_-12ps", 0.13, -12.0, 0.4, 7'd127, 1'b0);
    rail_case("unreachable_ss_+15ps", 0.2, 15.0, -0.4, 7'd0, 1'b0);

    // Locks at opposite rails, in each order: a stuck detector, or an offset past the trim range
    opposite_rails_case("opposite_rails_stuck_high", STUCK_HIGH, 0.0, 7'd127);
    opposite_rails_case("opposite_rails_stuck_low", STUCK_LOW, 0.0, 7'd0);
    opposite_rails_case("opposite_rails_tt_offset_+12ps", LINEAR, 12.0, 7'd0);
    opposite_rails_case("opposite_rails_tt_offset_-12ps", LINEAR, -12.0, 7'd127);

    // A second start after a failed calibration clears the flags and calibrates again
    begin_case();
    path.configure(0.13, -1.5, 0.3, -0.6, 0.0);
    bring_up(BRING_UP_CYCLES, reached, cycles);
    read_register(STATUS, status);
    expect_that(reached, "MISSION not reached");
    expect_that(status[5] == 1'b0 && status[6] == 1'b1 && status[3] == 1'b0, "flags not renewed");
    expect_that(status[13:7] != 7'd0 && status[20:14] != 7'd0, "lock codes not renewed");
    expect_that(state_cycles[SETTLE_STATE] == 64, "SETTLE is not 64 cycles");
    expect_that(magnitude(path_mismatch) <= 1.5 * 0.13 + 1e-9, "residual over 1.5 steps");
    expect_readback(status);
    $sformat(figures, "(codes %0d and %0d, trim %0d, residual %.3f ps)", status[13:7], status[20:14],
             trim, path_mismatch);
    end_case("restart_after_fail", figures);

    // Manual trim skips the loop
    begin_case();
    reset_slice();
    path.configure(0.13, 3.0, 0.0, 0.0, 0.0);
    write_register(DCC, 32'h1e4);
    @(negedge clk);
    expect_that(trim == 7'd100 && swap == 1'b1, "manual code not applied");
    read_register(STATUS, status);
    expect_that(status[31:24] == {1'b1, 7'd100}, "manual code not read back before the start");
    bring_up(BRING_UP_CYCLES, reached, cycles);
    read_register(STATUS, status);
    expect_that(reached, "MISSION not reached");
    expect_that(state_cycles[DCC_STATE] <= 2, "loop ran");
    expect_that(status[6:5] == 2'b00 && status[3] == 1'b0, "flags");
    expect_that(trim == 7'd100 && swap == 1'b1, "manual code lost");
    expect_that(status[31:24] == {1'b1, 7'd100}, "manual code not read back");
    expect_readback(status);
    $sformat(figures, "(read back trim %0d, swap %0d)", status[30:24], status[31]);
    end_case("manual_trim", figures);

    // Clearing enable stops bring-up
    begin_case();
    reset_slice();
    path.configure(0.13, 1.0, 0.0, 0.0, 0.0);
    write_register(CTRL, START_PRBS7);
    repeat (300) @(posedge clk);
    expect_that(state == DCC_STATE, "not in DCC");
    write_register(CTRL, 32'h4);
    repeat (40) @(posedge clk);
    expect_that(state == RESET_STATE, "not back in RESET");
    expect_that(swap == 1'b0, "SWAP left set");
    end_case("enable_cleared", "");

    // The lane's word source sends PRBS7 from its seed without any register access
    begin_case();
    @(negedge clk);
    source_on = 1'b1;
    repeat (2) @(posedge clk);
    for (int w = 0; w < 10; w++) begin
      #1;
      for (int k = 0; k < 32; k++)
        sent[32 * w + k] = source_word[k];
      @(posedge clk);
    end
    @(negedge clk);
    source_on = 1'b0;
    errors = recurrence_errors(320, 7, 6);
    for (int n = 127; n < 320; n++)
      if (sent[n] != sent[n - 127])
        errors++;
    expect_that(errors == 0, "recurrence or period");
    expect_that(sent[0] && sent[1] && sent[2] && sent[3] && sent[4] && sent[5] && sent[6], "seed word");
    $sformat(figures, "(320 bits from the second edge, %0d break x^7 + x^6 + 1 or the period)", errors);
    end_case("word_source_prbs7", figures);

    // TAPS time-out: the host never writes, so the reset taps stay and MISSION sends PRBS7
    begin_case();
    detector = LINEAR;
    path.configure(0.125, -0.53, 0.5, 0.8, 0.0);
    reset_slice();
    host = NEVER;
    bring_up(BRING_UP_CYCLES, reached, cycles);
    host = IN_TAPS;
    read_register(STATUS, status);
    read_register(DCC, dcc);
    read_register(TAPS, value);
    expect_that(reached, "MISSION not reached");
    expect_that(status[3] == 1'b1, "no time-out");
    expect_that(status[23:21] == TAPS_STATE, "time-out not recorded in TAPS");
    expect_that(state_cycles[TAPS_STATE] == TAPS_TIMEOUT, "time-out not at TAPS_TIMEOUT");
    expect_that(status[5] == 1'b0 && dcc[10] == 1'b0 && status[6] == 1'b1, "duty flags touched");
    expect_that(value == RESET_TAPS && precode == 3'd2 && maincode == 5'd20 && postcode == 4'd8, "reset taps not kept");
    expect_that(magnitude(path_mismatch) <= 1.5 * 0.125 + 1e-9, "residual over 1.5 steps");
    capture(8);
    expect_that(recurrence_errors(256, 7, 6) == 0, "PRBS7 not sent in MISSION");
    $sformat(figures, "(state %0d recorded, %0d cycles in TAPS, taps %0d %0d %0d, %0d to MISSION)",
             status[23:21], state_cycles[TAPS_STATE], precode, maincode, postcode, cycles);
    end_case("timeout_taps_no_write", figures);

    // TAPS time-out: a write before the start and a refused write in TAPS are not the awaited write
    begin_case();
    reset_slice();
    write_register(TAPS, {20'd0, 4'd9, 5'd22, 3'd1});
    read_register(TAPS, value);
    expect_that(value == 32'h9b1, "write before the start not stored");
    host = IN_TAPS;
    host_taps = {20'd0, 4'd15, 5'd31, 3'd7};
    bring_up(BRING_UP_CYCLES, reached, cycles);
    host_taps = {20'd0, 4'd9, 5'd22, 3'd1};
    read_register(STATUS, status);
    read_register(TAPS, value);
    expect_that(reached, "MISSION not reached");
    expect_that(status[3] == 1'b1 && status[23:21] == TAPS_STATE, "no time-out in TAPS");
    expect_that(status[4] == 1'b1, "tap_error not set");
    expect_that(state_cycles[TAPS_STATE] == TAPS_TIMEOUT, "time-out not at TAPS_TIMEOUT");
    expect_that(value == RESET_TAPS && precode == 3'd2 && maincode == 5'd20 && postcode == 4'd8, "reset taps not restored");
    $sformat(figures, "(register %h after the time-out, taps %0d %0d %0d)", value, precode, maincode, postcode);
    end_case("timeout_taps_stale_and_refused_writes", figures);

    // DCC time-out: a detector that reverses once at code 0 and never again holds the lock
    // back for longer than DCC_TIMEOUT, and the nominal code goes on with fail set
    begin_case();
    reset_slice();
    detector = ONCE_REVERSING;
    bring_up(BRING_UP_CYCLES, reached, cycles);
    read_register(STATUS, status);
    read_register(DCC, dcc);
    expect_that(reached, "MISSION not reached");
    expect_that(status[3] == 1'b1 && status[23:21] == DCC_STATE, "no time-out in DCC");
    expect_that(state_cycles[DCC_STATE] == DCC_TIMEOUT, "time-out not at DCC_TIMEOUT");
    expect_that(status[5] == 1'b1 && dcc[10] == 1'b1 && status[6] == 1'b0, "fail not set");
    expect_that(status[13:7] == 7'd127 && status[20:14] == 7'd0, "SWAP-clear lock not at 127 or a SWAP-set lock recorded");
    expect_that(trim == 7'd64 && swap == 1'b0, "mid code with SWAP clear not applied");
    expect_readback(status);
    expect_that(state_cycles[TAPS_STATE] == TAPS_SETTLE_CYCLES + 2, "TAPS not run normally");
    expect_that(precode == 3'd1 && maincode == 5'd22 && postcode == 4'd9, "host taps not applied");
    capture(8);
    expect_that(recurrence_errors(256, 7, 6) == 0, "PRBS7 not sent in MISSION");
    $sformat(figures, "(state %0d recorded, %0d cycles in DCC, SWAP-clear lock %0d, trim %0d, %0d to MISSION)",
             status[23:21], state_cycles[DCC_STATE], status[13:7], trim, cycles);
    end_case("timeout_dcc_once_reversing", figures);

    // Both time-outs in one bring-up: STATUS keeps the first
    begin_case();
    reset_slice();
    detector = ONCE_REVERSING;
    host = NEVER;
    bring_up(BRING_UP_CYCLES, reached, cycles);
    host = IN_TAPS;
    read_register(STATUS, status);
    expect_that(reached, "MISSION not reached");
    expect_that(status[3] == 1'b1 && status[23:21] == DCC_STATE, "first time-out not recorded");
    expect_that(state_cycles[DCC_STATE] == DCC_TIMEOUT && state_cycles[TAPS_STATE] == TAPS_TIMEOUT,
                "time-outs not at their counts");
    expect_that(status[5] == 1'b1 && trim == 7'd64, "DCC safe setting missing");
    expect_readback(status);
    expect_that(precode == 3'd2 && maincode == 5'd20 && postcode == 4'd8, "TAPS safe setting missing");
    $sformat(figures, "(state %0d recorded, DCC %0d and TAPS %0d cycles, %0d to MISSION)", status[23:21],
             state_cycles[DCC_STATE], state_cycles[TAPS_STATE], cycles);
    end_case("timeout_dcc_and_taps", figures);
    detector = LINEAR;

    $display("logic bench: %0d failed cases", failures);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
