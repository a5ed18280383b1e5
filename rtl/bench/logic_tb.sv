// Logic testbench around the duty path model

`timescale 1ps / 1ps

module logic_tb;

  localparam int DUTS = 5;
  localparam int MAIN = 0;
  localparam int RESET_STALL = 1;
  localparam int SETTLE_STALL = 2;
  localparam int DCC_STALL = 3;
  localparam int TAPS_STALL = 4;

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
  localparam int BRING_UP_CYCLES = 20000;

  // Corners of the duty path: trim step (ps a code) and untrimmed UI mismatch (ps)
  localparam int CORNERS = 3;
  string corner_name [CORNERS] = '{"tt", "ss", "ff"};
  real   corner_step [CORNERS] = '{0.125, 0.282, 0.081};
  real   corner_error [CORNERS] = '{-0.96, -1.68, -0.79};

  logic        clk = 1'b0;
  logic        rst_n [DUTS];
  logic        reg_write [DUTS];
  logic [2:0]  reg_addr [DUTS];
  logic [31:0] reg_wdata [DUTS];
  wire  [31:0] reg_rdata [DUTS];
  wire         dcc_up [DUTS];
  wire  [31:0] word [DUTS];
  wire  [6:0]  trim [DUTS];
  wire         swap [DUTS];
  wire  [2:0]  precode [DUTS];
  wire  [4:0]  maincode [DUTS];
  wire  [3:0]  postcode [DUTS];
  wire  [2:0]  state [DUTS];

  always #640 clk = ~clk;

  // Clock a stalled slice only while its own case runs, to save simulation time
  logic clock_on [DUTS];
  logic slice_clk [DUTS];
  always_comb
    for (int i = 0; i < DUTS; i++)
      slice_clk[i] = clk & (i == MAIN || clock_on[i]);

  // Main slice, closed around a linear path or a tabled one
  logic main_up;
  logic table_up;
  logic use_table = 1'b0;
  real  main_mismatch;
  real  table_mismatch;

  bastap_logic dut_main (
    .clk(clk), .rst_n(rst_n[MAIN]), .reg_write(reg_write[MAIN]), .reg_addr(reg_addr[MAIN]),
    .reg_wdata(reg_wdata[MAIN]), .reg_rdata(reg_rdata[MAIN]), .dcc_up(dcc_up[MAIN]), .word(word[MAIN]),
    .trim(trim[MAIN]), .swap(swap[MAIN]), .precode(precode[MAIN]), .maincode(maincode[MAIN]),
    .postcode(postcode[MAIN])
  );

  duty_path path (
    .clk(clk), .trim(trim[MAIN]), .swap(swap[MAIN]), .dcc_up(main_up), .mismatch_ps(main_mismatch)
  );

  duty_path #(
    .TABLE("tests/cases/trim_table_msb_back.txt"),
    .ERROR_PS(0.45),
    .SKEW_PS(0.4),
    .OFFSET_PS(-0.9)
  ) table_path (
    .clk(clk), .trim(trim[MAIN]), .swap(swap[MAIN]), .dcc_up(table_up), .mismatch_ps(table_mismatch)
  );

  assign dcc_up[MAIN] = use_table ? table_up : main_up;
  assign state[MAIN] = dut_main.state;

  // Slices whose steps are stalled by bench settings beyond their time-outs
  logic stall_up [DUTS];
  real  stall_mismatch [DUTS];

  bastap_logic #(.RESET_CYCLES(64)) dut_reset_stall (
    .clk(slice_clk[RESET_STALL]), .rst_n(rst_n[RESET_STALL]), .reg_write(reg_write[RESET_STALL]),
    .reg_addr(reg_addr[RESET_STALL]), .reg_wdata(reg_wdata[RESET_STALL]), .reg_rdata(reg_rdata[RESET_STALL]),
    .dcc_up(dcc_up[RESET_STALL]), .word(word[RESET_STALL]), .trim(trim[RESET_STALL]), .swap(swap[RESET_STALL]),
    .precode(precode[RESET_STALL]), .maincode(maincode[RESET_STALL]), .postcode(postcode[RESET_STALL])
  );

  bastap_logic #(.SETTLE_CYCLES(1024)) dut_settle_stall (
    .clk(slice_clk[SETTLE_STALL]), .rst_n(rst_n[SETTLE_STALL]), .reg_write(reg_write[SETTLE_STALL]),
    .reg_addr(reg_addr[SETTLE_STALL]), .reg_wdata(reg_wdata[SETTLE_STALL]), .reg_rdata(reg_rdata[SETTLE_STALL]),
    .dcc_up(dcc_up[SETTLE_STALL]), .word(word[SETTLE_STALL]), .trim(trim[SETTLE_STALL]), .swap(swap[SETTLE_STALL]),
    .precode(precode[SETTLE_STALL]), .maincode(maincode[SETTLE_STALL]), .postcode(postcode[SETTLE_STALL])
  );

  bastap_logic #(.WAIT_CYCLES(1024)) dut_dcc_stall (
    .clk(slice_clk[DCC_STALL]), .rst_n(rst_n[DCC_STALL]), .reg_write(reg_write[DCC_STALL]),
    .reg_addr(reg_addr[DCC_STALL]), .reg_wdata(reg_wdata[DCC_STALL]), .reg_rdata(reg_rdata[DCC_STALL]),
    .dcc_up(dcc_up[DCC_STALL]), .word(word[DCC_STALL]), .trim(trim[DCC_STALL]), .swap(swap[DCC_STALL]),
    .precode(precode[DCC_STALL]), .maincode(maincode[DCC_STALL]), .postcode(postcode[DCC_STALL])
  );

  bastap_logic #(.TAPS_CYCLES(1024)) dut_taps_stall (
    .clk(slice_clk[TAPS_STALL]), .rst_n(rst_n[TAPS_STALL]), .reg_write(reg_write[TAPS_STALL]),
    .reg_addr(reg_addr[TAPS_STALL]), .reg_wdata(reg_wdata[TAPS_STALL]), .reg_rdata(reg_rdata[TAPS_STALL]),
    .dcc_up(dcc_up[TAPS_STALL]), .word(word[TAPS_STALL]), .trim(trim[TAPS_STALL]), .swap(swap[TAPS_STALL]),
    .precode(precode[TAPS_STALL]), .maincode(maincode[TAPS_STALL]), .postcode(postcode[TAPS_STALL])
  );

  duty_path reset_stall_path (
    .clk(slice_clk[RESET_STALL]), .trim(trim[RESET_STALL]), .swap(swap[RESET_STALL]), .dcc_up(stall_up[RESET_STALL]),
    .mismatch_ps(stall_mismatch[RESET_STALL])
  );

  duty_path settle_stall_path (
    .clk(slice_clk[SETTLE_STALL]), .trim(trim[SETTLE_STALL]), .swap(swap[SETTLE_STALL]), .dcc_up(stall_up[SETTLE_STALL]),
    .mismatch_ps(stall_mismatch[SETTLE_STALL])
  );

  duty_path taps_stall_path (
    .clk(slice_clk[TAPS_STALL]), .trim(trim[TAPS_STALL]), .swap(swap[TAPS_STALL]), .dcc_up(stall_up[TAPS_STALL]),
    .mismatch_ps(stall_mismatch[TAPS_STALL])
  );

  // Hold the DCC slice's decision high, so its loop walks the whole range
  assign dcc_up[RESET_STALL] = stall_up[RESET_STALL];
  assign dcc_up[SETTLE_STALL] = stall_up[SETTLE_STALL];
  assign dcc_up[DCC_STALL] = 1'b1;
  assign dcc_up[TAPS_STALL] = stall_up[TAPS_STALL];

  assign state[RESET_STALL] = dut_reset_stall.state;
  assign state[SETTLE_STALL] = dut_settle_stall.state;
  assign state[DCC_STALL] = dut_dcc_stall.state;
  assign state[TAPS_STALL] = dut_taps_stall.state;

  // The lane's word source, started by its own clock
  logic        source_on = 1'b0;
  wire  [31:0] source_word;

  word_source_top source (.clk(clk & source_on), .word(source_word));

  // Count the cycles in each state and watch the main word and swap
  int  state_cycles [DUTS][8];
  int  clock_word_misses;
  bit  swap_seen;

  always @(posedge clk) begin
    #1;
    for (int i = 0; i < DUTS; i++)
      if (!$isunknown(state[i]))
        state_cycles[i][state[i]]++;
    if (state[MAIN] == DCC_STATE && word[MAIN] !== CLOCK_WORD)
      clock_word_misses++;
    if (swap[MAIN] === 1'b1)
      swap_seen = 1'b1;
  end

  // Case bookkeeping
  int    failures = 0;
  int    case_misses;
  string case_notes;

  task automatic begin_case();
    case_misses = 0;
    case_notes = "";
  endtask

  task automatic expect_that(input bit condition, input string what);
    if (!condition) begin
      case_misses++;
      case_notes = {case_notes, " [", what, "]"};
    end
  endtask

  task automatic end_case(input string name, input string figures);
    if (case_misses == 0) begin
      $display("case %s: pass %s", name, figures);
    end else begin
      failures++;
      $display("case %s: FAIL %s%s", name, figures, case_notes);
    end
  endtask

  // Register access on one slice
  task automatic write_register(input int index, input logic [2:0] address, input logic [31:0] data);
    @(negedge clk);
    reg_write[index] = 1'b1;
    reg_addr[index] = address;
    reg_wdata[index] = data;
    @(negedge clk);
    reg_write[index] = 1'b0;
    reg_addr[index] = STATUS;
  endtask

  task automatic read_register(input int index, input logic [2:0] address, output logic [31:0] data);
    @(negedge clk);
    reg_addr[index] = address;
    #1 data = reg_rdata[index];
    reg_addr[index] = STATUS;
  endtask

  task automatic reset_slice(input int index);
    @(negedge clk);
    rst_n[index] = 1'b0;
    repeat (3) @(negedge clk);
    rst_n[index] = 1'b1;
  endtask

  // Start bring-up and wait for MISSION
  task automatic bring_up(input int index, input int limit, output bit reached, output int cycles);
    clock_word_misses = 0;
    swap_seen = 1'b0;
    write_register(index, CTRL, START_PRBS7);
    for (int s = 0; s < 8; s++)
      state_cycles[index][s] = 0;
    reached = 1'b0;
    for (cycles = 0; cycles < limit; cycles++) begin
      @(posedge clk);
      #2;
      if (state[index] == MISSION_STATE) begin
        reached = 1'b1;
        break;
      end
    end
  endtask

  // Collect consecutive words of the main slice, from the current one on
  bit sent [4096];

  task automatic capture(input int count);
    for (int w = 0; w < count; w++) begin
      #1;
      for (int k = 0; k < 32; k++)
        sent[32 * w + k] = word[MAIN][k];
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

  // Run one bring-up of the main slice on a linear path and check the double lock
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
    use_table = 1'b0;
    path.configure(step, error, skew, offset, noise);
    reset_slice(MAIN);
    bring_up(MAIN, BRING_UP_CYCLES, reached, cycles);
    read_register(MAIN, STATUS, status);
    read_register(MAIN, DCC, dcc);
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
    expect_that(swap[MAIN] == 1'b0, "SWAP left set");
    expect_that(swap_seen, "no lock with SWAP set");
    expect_that(clock_word_misses == 0, "word not the clock pattern during DCC");
    expect_that(magnitude(main_mismatch) <= tolerance, "residual mismatch over 1.5 steps");
    if (noise == 0.0) begin
      expect_that(magnitude(real'(lock_clear) - ideal_clear) <= 1.0 + 1e-9, "SWAP-clear lock code off");
      expect_that(magnitude(real'(lock_set) - ideal_set) <= 1.0 + 1e-9, "SWAP-set lock code off");
      expect_that(trim[MAIN] == 7'((8'(lock_clear) + 8'(lock_set) + 8'd1) >> 1), "trim is not the mean");
    end
    $sformat(figures, "(codes %0d and %0d, ideal %.1f and %.1f, trim %0d, residual %.3f ps, %0d cycles)",
             lock_clear, lock_set, ideal_clear, ideal_set, trim[MAIN], main_mismatch, cycles);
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
    use_table = 1'b0;
    path.configure(step, error, 0.0, offset, 0.0);
    reset_slice(MAIN);
    bring_up(MAIN, BRING_UP_CYCLES, reached, cycles);
    read_register(MAIN, STATUS, status);
    lock_clear = status[13:7];
    lock_set = status[20:14];
    rail_residual = error + step * (real'(rail) - 64.0);

    expect_that(reached, "MISSION not reached");
    expect_that(status[3] == 1'b0, "time-out");
    expect_that(status[5] == 1'b1, "fail not set");
    expect_that(status[6] == 1'b0, "locked set");
    expect_that(trim[MAIN] == rail, "rail code not kept");
    expect_that(swap[MAIN] == 1'b0, "SWAP left set");
    expect_that(magnitude(main_mismatch - rail_residual) < 1e-9, "residual is not the rail's");
    expect_that(lock_clear == rail || lock_set == rail, "no lock at the rail");
    if (other_locks)
      expect_that(lock_clear != rail || lock_set != rail, "both locks railed");
    $sformat(figures, "(codes %0d and %0d, trim %0d, residual %.3f ps, %0d cycles)",
             lock_clear, lock_set, trim[MAIN], main_mismatch, cycles);
    end_case(name, figures);
  endtask

  // Run one stalled slice and check its time-out
  task automatic timeout_case(input string name, input int index, input logic [2:0] stalled,
                              input int limit, input bit dcc_fails);
    bit          reached;
    int          cycles;
    logic [31:0] status;
    string       figures;

    begin_case();
    @(negedge clk);
    clock_on[index] = 1'b1;
    reset_slice(index);
    bring_up(index, 40000, reached, cycles);
    read_register(index, STATUS, status);
    expect_that(reached, "MISSION not reached");
    expect_that(status[3] == 1'b1, "no time-out");
    expect_that(status[23:21] == stalled, "wrong state recorded");
    expect_that(status[5] == dcc_fails, "DCC fail flag wrong");
    expect_that(state_cycles[index][stalled] == limit, "time-out not at its count");
    expect_that(swap[index] == 1'b0, "SWAP left set");
    $sformat(figures, "(state %0d recorded, %0d cycles in the stalled step, %0d to MISSION)",
             status[23:21], state_cycles[index][stalled], cycles);
    end_case(name, figures);
    @(negedge clk);
    clock_on[index] = 1'b0;
  endtask

  int          errors;
  bit          reached;
  int          cycles;
  logic [31:0] value;
  logic [31:0] status;
  string       figures;
  real         span;

  initial begin
    for (int i = 0; i < DUTS; i++) begin
      rst_n[i] = 1'b0;
      clock_on[i] = 1'b0;
      reg_write[i] = 1'b0;
      reg_addr[i] = STATUS;
      reg_wdata[i] = 32'd0;
      for (int s = 0; s < 8; s++)
        state_cycles[i][s] = 0;
    end
    clock_word_misses = 0;
    swap_seen = 1'b0;
    $display("logic bench: starting");

    // Reset values
    begin_case();
    reset_slice(MAIN);
    read_register(MAIN, CTRL, value);
    expect_that(value == 32'h4, "CTRL");
    read_register(MAIN, TAPS, value);
    expect_that(value == 32'h8a2, "TAPS");
    read_register(MAIN, DCC, value);
    expect_that(value == 32'd64, "DCC");
    read_register(MAIN, STATUS, value);
    expect_that(value == 32'd0, "STATUS");
    read_register(MAIN, WORD, value);
    expect_that(value == 32'd0, "WORD");
    expect_that(trim[MAIN] == 7'd64 && swap[MAIN] == 1'b0, "trim and swap");
    expect_that(precode[MAIN] == 3'd2 && maincode[MAIN] == 5'd20 && postcode[MAIN] == 4'd8, "tap codes");
    end_case("reset_values", "");

    // PRBS7 from reset
    begin_case();
    reset_slice(MAIN);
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
    write_register(MAIN, CTRL, 32'h8);
    capture(100);
    errors = recurrence_errors(3200, 31, 28);
    expect_that(errors == 0, "recurrence");
    expect_that(recurrence_errors(3200, 7, 6) > 0, "PRBS7 also fits");
    expect_that(ones(3200) > 1400 && ones(3200) < 1800, "balance");
    $sformat(figures, "(3200 bits, %0d break x^31 + x^28 + 1, %0d ones)", errors, ones(3200));
    end_case("prbs31_polynomial", figures);

    // Clock and fixed words
    begin_case();
    write_register(MAIN, CTRL, 32'hc);
    @(negedge clk);
    expect_that(word[MAIN] == CLOCK_WORD, "clock pattern");
    write_register(MAIN, WORD, 32'h1234_abcd);
    write_register(MAIN, CTRL, 32'h0);
    @(negedge clk);
    expect_that(word[MAIN] == 32'h1234_abcd, "fixed word");
    end_case("clock_and_fixed_words", "");

    // Refused tap writes keep the old codes, in reset and in MISSION
    begin_case();
    reset_slice(MAIN);
    write_register(MAIN, TAPS, {20'd0, 4'd15, 5'd31, 3'd7});
    read_register(MAIN, TAPS, value);
    read_register(MAIN, STATUS, status);
    expect_that(value == 32'h8a2, "53 units stored");
    expect_that(status[4] == 1'b1, "tap_error not set");
    path.configure(0.13, 0.0, 0.0, 0.0, 0.0);
    bring_up(MAIN, BRING_UP_CYCLES, reached, cycles);
    expect_that(reached, "MISSION not reached");
    expect_that(precode[MAIN] == 3'd2 && maincode[MAIN] == 5'd20 && postcode[MAIN] == 4'd8, "codes lost");
    write_register(MAIN, TAPS, {20'd0, 4'd8, 5'd24, 3'd1});
    read_register(MAIN, TAPS, value);
    read_register(MAIN, STATUS, status);
    expect_that(value == 32'h8a2 && status[4] == 1'b1, "33 units taken");
    expect_that(precode[MAIN] == 3'd2 && maincode[MAIN] == 5'd20 && postcode[MAIN] == 4'd8, "codes lost");
    write_register(MAIN, TAPS, {20'd0, 4'd8, 5'd20, 3'd4});
    read_register(MAIN, TAPS, value);
    read_register(MAIN, STATUS, status);
    expect_that(value == 32'h8a4 && status[4] == 1'b0, "32 units refused");
    @(negedge clk);
    expect_that(precode[MAIN] == 3'd4 && maincode[MAIN] == 5'd20 && postcode[MAIN] == 4'd8, "32 units not applied");
    write_register(MAIN, TAPS, {20'd0, 4'd15, 5'd31, 3'd7});
    read_register(MAIN, TAPS, value);
    read_register(MAIN, STATUS, status);
    expect_that(value == 32'h8a4 && status[4] == 1'b1, "53 units taken in MISSION");
    expect_that(precode[MAIN] == 3'd4 && maincode[MAIN] == 5'd20 && postcode[MAIN] == 4'd8, "codes lost");
    end_case("refused_tap_write", "");

    // Bring-up at each corner, with the sequence checked
    for (int c = 0; c < CORNERS; c++) begin
      begin_case();
      use_table = 1'b0;
      path.configure(corner_step[c], corner_error[c], 0.5, 0.8, 0.0);
      reset_slice(MAIN);
      write_register(MAIN, TAPS, {20'd0, 4'd6, 5'd22, 3'd0});
      bring_up(MAIN, BRING_UP_CYCLES, reached, cycles);
      read_register(MAIN, STATUS, status);
      expect_that(reached, "MISSION not reached");
      expect_that(state_cycles[MAIN][RESET_STATE] == 4, "RESET is not 4 cycles");
      expect_that(state_cycles[MAIN][SETTLE_STATE] == 64, "SETTLE is not 64 cycles");
      expect_that(state_cycles[MAIN][TAPS_STATE] == 64, "TAPS is not 64 cycles");
      expect_that(status[3] == 1'b0 && status[5] == 1'b0 && status[6] == 1'b1, "flags");
      expect_that(clock_word_misses == 0, "word not the clock pattern during DCC");
      expect_that(precode[MAIN] == 3'd0 && maincode[MAIN] == 5'd22 && postcode[MAIN] == 4'd6, "taps not applied");
      expect_that(magnitude(main_mismatch) <= 1.5 * corner_step[c] + 1e-9, "residual over 1.5 steps");
      capture(8);
      expect_that(recurrence_errors(256, 7, 6) == 0, "PRBS7 not back in MISSION");
      $sformat(figures, "(untrimmed %.2f ps, trim %0d, residual %.3f ps, DCC %0d cycles, %0d to MISSION)",
               corner_error[c], trim[MAIN], main_mismatch, state_cycles[MAIN][DCC_STATE], cycles);
      end_case({"bring_up_", corner_name[c]}, figures);
    end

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

    // Decision noise against the majority vote
    duty_case("converge_tt_noise_0.15ps", 0.13, 2.0, 0.5, -1.0, 0.15);
    duty_case("converge_ss_noise_0.2ps", 0.2, -4.0, -0.6, 1.5, 0.2);

    // Nonmonotonic trim table
    begin_case();
    use_table = 1'b1;
    reset_slice(MAIN);
    bring_up(MAIN, BRING_UP_CYCLES, reached, cycles);
    read_register(MAIN, STATUS, status);
    expect_that(reached, "MISSION not reached");
    expect_that(status[5] == 1'b0 && status[6] == 1'b1, "flags");
    expect_that(magnitude(table_mismatch) <= 1.5 * 0.2 + 0.33 / 2.0 + 1e-9, "residual over 1.5 steps and half the backward step");
    $sformat(figures, "(codes %0d and %0d, trim %0d, residual %.3f ps)", status[13:7], status[20:14],
             trim[MAIN], table_mismatch);
    end_case("converge_table_msb_back", figures);
    use_table = 1'b0;

    // Design review finding 9 and its mirror images: one lock rails, the rail code is kept
    rail_case("finding9_ff_5.5ps_offset_+1.2", 0.07, -5.5, 1.2, 7'd127, 1'b1);
    rail_case("finding9_ff_5.5ps_offset_-1.2", 0.07, -5.5, -1.2, 7'd127, 1'b1);
    rail_case("finding9_ff_-5.5ps_offset_-1.2", 0.07, 5.5, -1.2, 7'd0, 1'b1);

    // Unreachable errors: both locks rail, fail is raised and bring-up still reaches MISSION
    rail_case("unreachable_tt_-12ps", 0.13, -12.0, 0.4, 7'd127, 1'b0);
    rail_case("unreachable_ss_+15ps", 0.2, 15.0, -0.4, 7'd0, 1'b0);

    // A second start after a failed calibration clears the flags and calibrates again
    begin_case();
    path.configure(0.13, -1.5, 0.3, -0.6, 0.0);
    bring_up(MAIN, BRING_UP_CYCLES, reached, cycles);
    read_register(MAIN, STATUS, status);
    expect_that(reached, "MISSION not reached");
    expect_that(status[5] == 1'b0 && status[6] == 1'b1 && status[3] == 1'b0, "flags not renewed");
    expect_that(status[13:7] != 7'd0 && status[20:14] != 7'd0, "lock codes not renewed");
    expect_that(state_cycles[MAIN][SETTLE_STATE] == 64, "SETTLE is not 64 cycles");
    expect_that(magnitude(main_mismatch) <= 1.5 * 0.13 + 1e-9, "residual over 1.5 steps");
    $sformat(figures, "(codes %0d and %0d, trim %0d, residual %.3f ps)", status[13:7], status[20:14],
             trim[MAIN], main_mismatch);
    end_case("restart_after_fail", figures);

    // Manual trim skips the loop
    begin_case();
    reset_slice(MAIN);
    path.configure(0.13, 3.0, 0.0, 0.0, 0.0);
    write_register(MAIN, DCC, 32'h1e4);
    @(negedge clk);
    expect_that(trim[MAIN] == 7'd100 && swap[MAIN] == 1'b1, "manual code not applied");
    bring_up(MAIN, BRING_UP_CYCLES, reached, cycles);
    read_register(MAIN, STATUS, status);
    expect_that(reached, "MISSION not reached");
    expect_that(state_cycles[MAIN][DCC_STATE] <= 2, "loop ran");
    expect_that(status[6:5] == 2'b00 && status[3] == 1'b0, "flags");
    expect_that(trim[MAIN] == 7'd100 && swap[MAIN] == 1'b1, "manual code lost");
    end_case("manual_trim", "");

    // Clearing enable stops bring-up
    begin_case();
    reset_slice(MAIN);
    path.configure(0.13, 1.0, 0.0, 0.0, 0.0);
    write_register(MAIN, CTRL, START_PRBS7);
    repeat (300) @(posedge clk);
    expect_that(state[MAIN] == DCC_STATE, "not in DCC");
    write_register(MAIN, CTRL, 32'h4);
    repeat (40) @(posedge clk);
    expect_that(state[MAIN] == RESET_STATE, "not back in RESET");
    expect_that(swap[MAIN] == 1'b0, "SWAP left set");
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

    // Time-outs, each step held past its count by a bench setting
    timeout_case("timeout_reset", RESET_STALL, RESET_STATE, 16, 1'b0);
    timeout_case("timeout_settle", SETTLE_STALL, SETTLE_STATE, 128, 1'b0);
    timeout_case("timeout_dcc", DCC_STALL, DCC_STATE, 16384, 1'b1);
    timeout_case("timeout_taps", TAPS_STALL, TAPS_STATE, 256, 1'b0);

    $display("logic bench: %0d failed cases", failures);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
