// bastap real-number model

`timescale 1ps / 1fs

module bastap_model;

  import bastap_model_pkg::*;

  localparam real WCK_PS = 1280.0;
  localparam int  RECORD_WORDS = 12;
  localparam int  BRINGUP_CYCLES = 40000;

  localparam logic [2:0] CTRL = 3'd0;
  localparam logic [2:0] TAPS = 3'd1;
  localparam logic [2:0] STATUS = 3'd3;
  localparam logic [2:0] MISSION = 3'd4;

  logic        clk;
  logic        rst_n;
  logic        reg_write;
  logic [2:0]  reg_addr;
  logic [31:0] reg_wdata;
  logic [31:0] reg_rdata;
  logic        dcc_up;
  logic [31:0] word;
  logic [6:0]  trim;
  logic        swap;
  logic [2:0]  precode;
  logic [4:0]  maincode;
  logic [3:0]  postcode;
  real         mismatch_ps;
  logic        pre_line;
  logic        main_line;
  logic        post_line;
  real         far_end;

  // Words as the logic hands them over, one a WCK cycle
  logic [31:0] words [$];
  real         word_times [$];

  bastap_logic slice_logic (
    .clk      (clk),
    .rst_n    (rst_n),
    .reg_write(reg_write),
    .reg_addr (reg_addr),
    .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata),
    .dcc_up   (dcc_up),
    .word     (word),
    .trim     (trim),
    .swap     (swap),
    .precode  (precode),
    .maincode (maincode),
    .postcode (postcode)
  );

  duty_path duty (
    .clk        (clk),
    .trim       (trim),
    .swap       (swap),
    .dcc_up     (dcc_up),
    .mismatch_ps(mismatch_ps)
  );

  serializer_model serializer (
    .clk        (clk),
    .word       (word),
    .mismatch_ps(mismatch_ps),
    .pre_line   (pre_line),
    .main_line  (main_line),
    .post_line  (post_line)
  );

  ffe_channel channel (
    .pre_line (pre_line),
    .main_line(main_line),
    .post_line(post_line),
    .precode  (precode),
    .maincode (maincode),
    .postcode (postcode),
    .far_end  (far_end)
  );

  initial clk = 1'b0;
  always #(WCK_PS / 2.0) clk = ~clk;

  always @(posedge clk) begin
    words.push_back(word);
    word_times.push_back($realtime);
  end

  // Codes the logic applies never exceed the driver's 32 units
  always @(posedge clk)
    if (rst_n)
      assert (int'(precode) + int'(maincode) + int'(postcode) <= MAX_UNITS)
      else $error("model: the logic applies pre %0d main %0d post %0d, over %0d units",
                  precode, maincode, postcode, MAX_UNITS);

  // Trim and swap stay known once the logic is out of reset
  always @(posedge clk)
    if (rst_n)
      assert (!$isunknown({trim, swap})) else $error("model: trim %b or swap %b is unknown", trim, swap);

  task automatic write_register(input logic [2:0] address, input logic [31:0] data);
    @(negedge clk);
    reg_addr = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge clk);
    reg_write = 1'b0;
  endtask

  task automatic read_register(input logic [2:0] address, output logic [31:0] data);
    @(negedge clk);
    reg_addr = address;
    #1;
    data = reg_rdata;
  endtask

  // Bits sent from the posedge that starts word_times[first], with one word more whose
  // bits only reach the eye bits through the precursors
  task automatic load_record(input int first);
    record_lead_bit = int'(words[first - 2][31]);
    record_bits.delete();
    for (int k = 0; k <= RECORD_WORDS; k++)
      for (int b = 0; b < 32; b++)
        record_bits.push_back(int'(words[first - 1 + k][b]));
  endtask

  // Sample the far end at every phase of every eye bit, half a step after it is computed
  task automatic collect_samples(input real origin, ref real samples []);
    real target;
    samples = new[eye_bit_count() * PHASES];
    for (int n = 0; n < eye_bit_count(); n++)
      for (int phase = 0; phase < PHASES; phase++) begin
        target = origin + sample_time(first_eye_bit() + n, phase) + 0.5;
        if (target > $realtime)
          #(target - $realtime);
        samples[n * PHASES + phase] = far_end;
      end
  endtask

  task automatic write_samples(input string path, ref real samples [], ref int bits []);
    int file;
    file = $fopen(path, "w");
    if (file == 0)
      $fatal(1, "model: cannot write samples to %s", path);
    for (int n = 0; n < bits.size(); n++) begin
      $fwrite(file, "%0d", bits[n]);
      for (int phase = 0; phase < PHASES; phase++)
        $fwrite(file, " %.9e", samples[n * PHASES + phase]);
      $fwrite(file, "\n");
    end
    $fclose(file);
  endtask

  initial begin : run
    string       parameter_path;
    string       sample_path;
    logic [31:0] status;
    int          cycles;
    int          first;
    int          chosen [TAP_COUNT];
    real         best_height;
    real         height;
    real         width;
    int          phase;
    int          searched;
    real         origin;
    real         live [];
    real         predicted [];
    int          bits [];
    real         difference;
    int          trace;

    if (!$value$plusargs("parameters=%s", parameter_path))
      $fatal(1, "model: no +parameters=FILE");
    if (!$value$plusargs("samples=%s", sample_path))
      $fatal(1, "model: no +samples=FILE");
    read_parameters(parameter_path);
    if (step_ps != 1.0)
      $fatal(1, "model: the far end is computed once a picosecond, so the pulse step must be 1 ps, not %g", step_ps);
    duty.configure(duty_step_ps, duty_error_ps, duty_skew_ps, duty_offset_ps, 0.0);
    $display("model: note corner %s, pulse record %0d ps, main cursor at %0d ps", corner, length, cursor_index);

    // Reset, then start bring-up with PRBS7
    begin : bring_up
      localparam logic [2:0] TAPS_STEP = 3'd3;
      int taps_entered;
      int recurrence_errors;
      int taps_cycles;
      int trim_file;
      bit traced;

      rst_n = 1'b0;
      reg_write = 1'b0;
      reg_addr = '0;
      reg_wdata = '0;
      repeat (4) @(posedge clk);
      @(negedge clk);
      rst_n = 1'b1;
      write_register(CTRL, 32'h0000_0007);

      // Trace the duty loop once a cycle until MISSION, beside the register accesses below
      trim_file = $fopen("trim_trace.txt", "w");
      if (trim_file == 0)
        $fatal(1, "model: cannot write trim_trace.txt");
      $fwrite(trim_file, "cycle state trim swap dcc_up lock_clear lock_set\n");
      traced = 1'b0;
      fork
        begin : trim_tracer
          int line;
          line = 0;
          do begin
            @(negedge clk);
            line++;
            $fwrite(trim_file, "%0d %0d %0d %0d %0d %0d %0d\n", line, slice_logic.state, trim, swap, dcc_up,
                    slice_logic.lock_code_clear, slice_logic.lock_code_set);
          end while (slice_logic.state != MISSION && line < 2 * BRINGUP_CYCLES);
          $fclose(trim_file);
          traced = 1'b1;
        end
      join_none

      // Run the sequencer and the duty loop until the TAPS step waits for the host
      cycles = 0;
      do begin
        read_register(STATUS, status);
        cycles++;
      end while (status[2:0] < TAPS_STEP && cycles < BRINGUP_CYCLES);
      if (status[2:0] != TAPS_STEP)
        $fatal(1, "model: bring-up sits in state %0d after %0d cycles instead of TAPS", status[2:0], cycles);
      $display("model: note bring-up reached TAPS after %0d WCK cycles", cycles);
      $display("model: dcc_locked = %0d", status[6]);
      $display("model: dcc_fail = %0d", status[5]);
      $display("model: trim_code = %0d", trim);
      $display("model: lock_code_clear = %0d", status[13:7]);
      $display("model: lock_code_set = %0d", status[20:14]);
      $display("model: note STATUS reads back trim %0d and swap %0d", status[30:24], status[31]);
      if (status[31:24] !== {swap, trim})
        $error("model: STATUS reads back trim %0d and swap %0d, but %0d and %0d are applied", status[30:24],
               status[31], trim, swap);
      $display("model: ui_mismatch_ps = %.4f", mismatch_ps);
      if ((trim == 7'd0 || trim == 7'd127) && !status[5])
        $error("model: the trim sits at code %0d without the fail flag", trim);

      // Record PRBS7 from the logic while TAPS waits, and search every tap setting on it
      taps_entered = words.size();
      first = words.size() + 1;
      wait (words.size() >= first + RECORD_WORDS + 1);
      load_record(first);
      recurrence_errors = 0;
      for (int n = 7; n < record_bits.size(); n++)
        if (record_bits[n] != (record_bits[n - 6] ^ record_bits[n - 7]))
          recurrence_errors++;
      if (recurrence_errors != 0)
        $fatal(1, "model: %0d of the %0d recorded bits break PRBS7", recurrence_errors, record_bits.size());
      centre_eye(int'(precode), int'(maincode), int'(postcode), mismatch_ps);
      $display("model: note eye centred %0d ps after the main edge, %0d ps from the main cursor",
               centre_index, centre_index - cursor_index);
      prepare_record(mismatch_ps);
      best_height = -1.0e9;
      searched = 0;
      chosen = '{0, 0, 0};
      trace = $fopen("search_trace.txt", "w");
      if (trace == 0)
        $fatal(1, "model: cannot write search_trace.txt");
      $fwrite(trace, "pre main post eye_mv\n");
      for (int pre = 0; pre < CODE_COUNT[PRE]; pre++)
        for (int post = 0; post < CODE_COUNT[POST]; post++)
          for (int main = 0; main < CODE_COUNT[MAIN] && pre + main + post <= MAX_UNITS; main++) begin
            setting_eye(pre, main, post, height, width, phase);
            searched++;
            $fwrite(trace, "%0d %0d %0d %.4f\n", pre, main, post, height * 1.0e3);
            if (height > best_height) begin
              best_height = height;
              chosen = '{pre, main, post};
            end
          end
      $fclose(trace);
      $display("model: note searched %0d settings over %0d bits, best pre %0d main %0d post %0d at %.2f mV",
               searched, eye_bit_count(), chosen[PRE], chosen[MAIN], chosen[POST], best_height * 1.0e3);

      // Centre the eye again at the chosen codes
      centre_eye(chosen[PRE], chosen[MAIN], chosen[POST], mismatch_ps);
      $display("model: note eye centred %0d ps from the main cursor at the chosen codes", centre_index - cursor_index);

      // Write the chosen codes through the register block while the sequencer still waits in TAPS
      read_register(STATUS, status);
      if (status[2:0] != TAPS_STEP || status[3])
        $fatal(1, "model: the sequencer left TAPS (state %0d, time-out %0d) before the tap write", status[2:0],
               status[3]);
      write_register(TAPS, {20'd0, 4'(chosen[POST]), 5'(chosen[MAIN]), 3'(chosen[PRE])});
      taps_cycles = words.size() - taps_entered;
      read_register(STATUS, status);
      if (status[4])
        $fatal(1, "model: the logic refused the chosen taps");
      $display("model: note the chosen taps were written %0d WCK cycles into TAPS, whose time-out is %0d",
               taps_cycles, slice_logic.TAPS_TIMEOUT);

      // Wait for MISSION with the chosen codes applied
      cycles = 0;
      do begin
        read_register(STATUS, status);
        cycles++;
      end while (status[2:0] != MISSION && cycles < BRINGUP_CYCLES);
      if (status[2:0] != MISSION)
        $fatal(1, "model: bring-up sits in state %0d after the tap write", status[2:0]);
      $display("model: note bring-up reached MISSION %0d WCK cycles after the tap write", cycles);
      $display("model: bringup_timeout = %0d", status[3]);
      if (status[3])
        $error("model: bring-up timed out in state %0d", status[23:21]);
      if (int'(precode) != chosen[PRE] || int'(maincode) != chosen[MAIN] || int'(postcode) != chosen[POST])
        $fatal(1, "model: the logic applies pre %0d main %0d post %0d after the write", precode, maincode, postcode);
      wait (traced);
    end

    // Run the far end live with the codes that the logic applies
    // The record starts in the middle of the last slot before the word, so that no edge
    // races the start and every earlier edge is folded into the held line values.
    @(negedge clk);
    #(WCK_PS / 2.0 - ui_ps / 2.0);
    first = words.size();
    origin = $realtime + ui_ps / 2.0;
    channel.start(origin);
    collect_samples(origin, live);
    channel.stop();
    wait (words.size() >= first + RECORD_WORDS + 1);
    load_record(first);
    prepare_record(mismatch_ps);
    record_eye_bits(bits);
    measure_eye(live, bits, height, width, phase);

    // Check the live far end against the superposition on the same bits
    record_samples(int'(precode), int'(maincode), int'(postcode), predicted);
    difference = 0.0;
    for (int i = 0; i < predicted.size(); i++)
      if (predicted[i] - live[i] > difference || live[i] - predicted[i] > difference)
        difference = predicted[i] > live[i] ? predicted[i] - live[i] : live[i] - predicted[i];
    $display("model: note the live far end departs from the superposition by %g V, %g V allowed", difference,
             superposition_tolerance(int'(precode), int'(maincode), int'(postcode)));
    if (difference > superposition_tolerance(int'(precode), int'(maincode), int'(postcode)))
      $fatal(1, "model: the live far end departs from the superposition by %g V", difference);

    $display("model: eye_height_mv = %.4f", height * 1.0e3);
    $display("model: eye_width_ui = %.4f", width);
    $display("model: sample_phase_ui = %.4f", real'(phase) / real'(PHASES));
    $display("model: bits = %0d", bits.size());
    $display("model: pre_code = %0d", precode);
    $display("model: main_code = %0d", maincode);
    $display("model: post_code = %0d", postcode);
    $display("model: searched = %0d", searched);
    write_samples(sample_path, live, bits);

    // Judge the requested settings on the same record
    for (int i = 0; i < settings_pre.size(); i++) begin
      if (settings_pre[i] + settings_main[i] + settings_post[i] > MAX_UNITS)
        $fatal(1, "model: setting %0d asks for more than %0d units", i, MAX_UNITS);
      setting_eye(settings_pre[i], settings_main[i], settings_post[i], height, width, phase);
      $display("model: setting %0d pre %0d main %0d post %0d eye_mv = %.4f eye_width_ui = %.4f", i,
               settings_pre[i], settings_main[i], settings_post[i], height * 1.0e3, width);
    end
    $display("model: done");
    $finish;
  end

endmodule
