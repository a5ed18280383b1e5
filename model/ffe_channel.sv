// FFE driver and channel, real-number far end

`timescale 1ps / 1fs

module ffe_channel (
  input  logic       pre_line,
  input  logic       main_line,
  input  logic       post_line,
  input  logic [2:0] precode,
  input  logic [4:0] maincode,
  input  logic [3:0] postcode,
  output real        far_end
);

  import bastap_model_pkg::*;

  real pre_times [$];
  real main_times [$];
  real post_times [$];
  int  pre_steps [$];
  int  main_steps [$];
  int  post_steps [$];
  int  held [TAP_COUNT];
  real last_edge [TAP_COUNT];
  real origin_ps;
  bit  running;

  initial begin
    running = 1'b0;
    far_end = 0.0;
    origin_ps = 0.0;
  end

  // Start a record whose slot 0 begins at origin; the lines are taken to have held their values before
  task automatic start(input real origin);
    pre_times.delete();
    main_times.delete();
    post_times.delete();
    pre_steps.delete();
    main_steps.delete();
    post_steps.delete();
    held[PRE] = pre_line ? 1 : -1;
    held[MAIN] = main_line ? 1 : -1;
    held[POST] = post_line ? 1 : -1;
    last_edge = '{default: -1.0e9};
    origin_ps = origin;
    running = 1'b1;
  endtask

  task automatic stop();
    running = 1'b0;
  endtask

  // Time of an edge, moved when the run it ends is one slot long
  // A slot is one UI give or take half the UI mismatch, so a run under 1.5 UI is one slot. An
  // edge at the start of slot 0 is held in the superposition's first symbol, so it starts no run.
  function automatic real edge_time(input int tap);
    real now;
    now = $realtime - origin_ps;
    edge_time = now + edge_shift(tap, (now - last_edge[tap]) < 1.5 * ui_ps);
    if (now > ui_ps / 2.0)
      last_edge[tap] = now;
  endfunction

  // Record every edge of the tap lines
  always @(pre_line)
    if (running) begin
      pre_times.push_back(edge_time(PRE));
      pre_steps.push_back(pre_line ? 2 : -2);
    end

  always @(main_line)
    if (running) begin
      main_times.push_back(edge_time(MAIN));
      main_steps.push_back(main_line ? 2 : -2);
    end

  always @(post_line)
    if (running) begin
      post_times.push_back(edge_time(POST));
      post_steps.push_back(post_line ? 2 : -2);
    end

  function automatic real tap_far_end(input int tap, input real time_ps, ref real times [$], ref int steps [$]);
    real value;
    value = real'(held[tap]) * step_at(tap, time_ps + real'((length / PHASES + 2) * PHASES) * step_ps);
    for (int i = 0; i < times.size(); i++)
      value += real'(steps[i]) * step_at(tap, time_ps - times[i]);
    return value;
  endfunction

  // Superpose the scaled step responses of every edge, once a picosecond
  initial begin
    forever begin
      wait (running);
      #1;
      if (running)
        far_end = tap_current(PRE, int'(precode)) * tap_far_end(PRE, $realtime - origin_ps, pre_times, pre_steps)
                  + tap_current(MAIN, int'(maincode)) * tap_far_end(MAIN, $realtime - origin_ps, main_times, main_steps)
                  + tap_current(POST, int'(postcode)) * tap_far_end(POST, $realtime - origin_ps, post_times, post_steps);
    end
  end

endmodule
