// Model parameters and far-end arithmetic

`timescale 1ps / 1fs

package bastap_model_pkg;

  localparam int PHASES = 40;
  localparam int TAP_COUNT = 3;
  localparam int PRE = 0;
  localparam int MAIN = 1;
  localparam int POST = 2;
  localparam int MAX_UNITS = 32;
  localparam int MIN_EYE_BITS = 127;
  localparam int CODE_COUNT [TAP_COUNT] = '{8, 32, 16};
  localparam string TAP_NAME [TAP_COUNT] = '{"pre", "main", "post"};

  // The bench ends each pulse record once its tail stays below this fraction of its peak
  localparam real TAIL_FRACTION = 1.0e-3;

  // Longest run of ones that the bench may pulse a tap with
  localparam int MAX_RUN_UI = 16;

  // Block parameters at the corner
  string corner;
  real   ui_ps;
  real   step_ps;
  int    length;
  int    run_ui;
  real   lone_shift_ps [TAP_COUNT];
  real   pulse [];
  real   pulse_peak [TAP_COUNT];
  real   steps [];
  real   current [TAP_COUNT][32];
  real   duty_step_ps;
  real   duty_error_ps;
  real   duty_skew_ps;
  real   duty_offset_ps;
  int    cursor_index;
  int    centre_index;
  int    settings_pre [$];
  int    settings_main [$];
  int    settings_post [$];

  // Bit record that the search and the settings are judged on, and the bit sent just before it
  int    record_bits [$];
  int    record_lead_bit;
  real   record_mismatch_ps;
  real   unit_samples [];
  int    unit_bits;

  function automatic int tap_index(input string name);
    for (int tap = 0; tap < TAP_COUNT; tap++)
      if (name == TAP_NAME[tap])
        return tap;
    $fatal(1, "model: unknown tap '%s' in the parameter file", name);
    return 0;
  endfunction

  function automatic real read_number(input int file, input string what);
    real value;
    if ($fscanf(file, "%f", value) != 1)
      $fatal(1, "model: the parameter file is garbled at %s", what);
    if (value != value || value > 1.0e30 || value < -1.0e30)
      $fatal(1, "model: %s is not a finite number", what);
    return value;
  endfunction

  function automatic int read_count(input int file, input string what);
    int value;
    if ($fscanf(file, "%d", value) != 1)
      $fatal(1, "model: the parameter file is garbled at %s", what);
    return value;
  endfunction

  // Read the parameter file that the block simulations wrote
  task automatic read_parameters(input string path);
    int    file;
    int    version;
    int    count;
    int    tap;
    int    settings;
    string key;
    string name;
    bit    have_pulse [TAP_COUNT];
    bit    have_current [TAP_COUNT];
    bit    have_shift [TAP_COUNT];
    bit    have_duty;
    bit    finished;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "model: cannot open the parameter file %s", path);
    if ($fscanf(file, "%s %d", key, version) != 2 || key != "bastap_model_parameters" || version != 1)
      $fatal(1, "model: %s is not a model parameter file of version 1", path);

    have_pulse = '{default: 1'b0};
    have_current = '{default: 1'b0};
    have_shift = '{default: 1'b0};
    have_duty = 1'b0;
    finished = 1'b0;
    length = 0;
    run_ui = 0;
    ui_ps = 0.0;
    settings = -1;
    while (!finished) begin
      if ($fscanf(file, "%s", key) != 1)
        $fatal(1, "model: %s ends before its end line", path);
      case (key)
        "corner": if ($fscanf(file, "%s", corner) != 1) $fatal(1, "model: no corner name");
        "ui_ps": ui_ps = read_number(file, "ui_ps");
        "phases": begin
          count = read_count(file, "phases");
          if (count != PHASES)
            $fatal(1, "model: the file has %0d phases a UI, the model takes %0d", count, PHASES);
        end
        "run_ui": begin
          run_ui = read_count(file, "run_ui");
          if (run_ui < 1 || run_ui > MAX_RUN_UI)
            $fatal(1, "model: a pulse run of %0d UI is out of range (1 to %0d)", run_ui, MAX_RUN_UI);
        end
        "lone_shift": begin
          if ($fscanf(file, "%s", name) != 1) $fatal(1, "model: lone_shift without a tap");
          tap = tap_index(name);
          lone_shift_ps[tap] = read_number(file, "a lone_shift");
          have_shift[tap] = 1'b1;
        end
        "pulse": begin
          if ($fscanf(file, "%s", name) != 1) $fatal(1, "model: pulse without a tap");
          tap = tap_index(name);
          count = read_count(file, "pulse length");
          if (count < 4 * PHASES)
            $fatal(1, "model: the %s pulse holds only %0d samples", name, count);
          if (length == 0) begin
            length = count;
            pulse = new[TAP_COUNT * length];
          end else if (count != length)
            $fatal(1, "model: the %s pulse holds %0d samples, the others %0d", name, count, length);
          for (int i = 0; i < length; i++)
            pulse[tap * length + i] = read_number(file, "a pulse sample");
          have_pulse[tap] = 1'b1;
        end
        "current": begin
          if ($fscanf(file, "%s", name) != 1) $fatal(1, "model: current without a tap");
          tap = tap_index(name);
          count = read_count(file, "current table length");
          if (count != CODE_COUNT[tap])
            $fatal(1, "model: the %s current table holds %0d codes, not %0d", name, count, CODE_COUNT[tap]);
          for (int code = 0; code < count; code++)
            current[tap][code] = read_number(file, "a tail current");
          have_current[tap] = 1'b1;
        end
        "duty": begin
          duty_step_ps = read_number(file, "duty step");
          duty_error_ps = read_number(file, "duty error");
          duty_skew_ps = read_number(file, "duty skew");
          duty_offset_ps = read_number(file, "duty offset");
          have_duty = 1'b1;
        end
        "settings": settings = read_count(file, "settings");
        "setting": begin
          settings_pre.push_back(read_count(file, "setting pre"));
          settings_main.push_back(read_count(file, "setting main"));
          settings_post.push_back(read_count(file, "setting post"));
        end
        "end": finished = 1'b1;
        default: $fatal(1, "model: unknown line '%s' in %s", key, path);
      endcase
    end
    $fclose(file);

    // Refuse an incomplete or inconsistent file
    if (ui_ps <= 0.0)
      $fatal(1, "model: %s gives no UI", path);
    if (run_ui == 0)
      $fatal(1, "model: %s gives no run_ui, the length of the pulsed run", path);
    if (length < (run_ui + 2) * PHASES)
      $fatal(1, "model: a pulse record of %0d samples is too short for a run of %0d UI", length, run_ui);
    for (tap = 0; tap < TAP_COUNT; tap++) begin
      if (!have_pulse[tap] || !have_current[tap] || !have_shift[tap])
        $fatal(1, "model: %s lacks the %s pulse, current table or lone_shift", path, TAP_NAME[tap]);
      if (lone_shift_ps[tap] > ui_ps / 4.0 || lone_shift_ps[tap] < -ui_ps / 4.0)
        $fatal(1, "model: a %s lone_shift of %g ps is beyond a quarter UI", TAP_NAME[tap], lone_shift_ps[tap]);
      if (current[tap][0] != 0.0)
        $fatal(1, "model: the %s current at code 0 must be 0", TAP_NAME[tap]);
      for (int code = 1; code < CODE_COUNT[tap]; code++)
        if (current[tap][code] <= current[tap][code - 1])
          $fatal(1, "model: the %s current does not rise at code %0d", TAP_NAME[tap], code);
    end
    if (!have_duty)
      $fatal(1, "model: %s lacks the duty path", path);
    if (settings != settings_pre.size())
      $fatal(1, "model: %s announces %0d settings and lists %0d", path, settings, settings_pre.size());
    step_ps = ui_ps / PHASES;
    build_steps();
  endtask

  // Sum each run response into a step response, and find the main cursor
  // A run of run_ui UI is a step less the same step run_ui UI later, so the step is the sum of
  // the run responses at that spacing. The cursor is taken on the one-UI pulse of that step.
  function automatic void build_steps();
    real peak;
    real unit;
    int  stride;
    stride = run_ui * PHASES;
    steps = new[TAP_COUNT * length];
    for (int tap = 0; tap < TAP_COUNT; tap++)
      for (int i = 0; i < length; i++) begin
        steps[tap * length + i] = pulse[tap * length + i];
        if (i >= stride)
          steps[tap * length + i] += steps[tap * length + i - stride];
      end
    peak = 0.0;
    cursor_index = 0;
    for (int i = 0; i < length; i++) begin
      unit = steps[MAIN * length + i] - (i >= PHASES ? steps[MAIN * length + i - PHASES] : 0.0);
      if (unit > peak) begin
        peak = unit;
        cursor_index = i;
      end
    end
    if (peak <= 0.0)
      $fatal(1, "model: the main pulse never rises");
    if (cursor_index + 2 * PHASES > length)
      $fatal(1, "model: the main cursor sits at the end of the pulse record");
    centre_index = cursor_index;

    // Refuse a record that ends before its tail has fallen below the fraction
    for (int tap = 0; tap < TAP_COUNT; tap++) begin
      pulse_peak[tap] = 0.0;
      for (int i = 0; i < length; i++)
        if (abs_value(pulse[tap * length + i]) > pulse_peak[tap])
          pulse_peak[tap] = abs_value(pulse[tap * length + i]);
      for (int i = length - PHASES; i < length; i++)
        if (abs_value(pulse[tap * length + i]) > TAIL_FRACTION * pulse_peak[tap])
          $fatal(1, "model: the %s pulse record ends on %g of its peak, above the tail fraction %g",
                 TAP_NAME[tap], abs_value(pulse[tap * length + i]) / pulse_peak[tap], TAIL_FRACTION);
    end
  endfunction

  function automatic real abs_value(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Largest departure of the live far end from the superposition at a setting
  // The simulator rounds every live slot delay to 1 fs, so an edge drifts by up to 16 fs over
  // the 32 slots of a word and is read that far from where the superposition reads it. Within
  // the record this moves a steep edge by a few uV, for which 50 uV is kept. Past the record a
  // step response repeats its last UI and climbs back within 1 ps by up to the tail, at most
  // TAIL_FRACTION of its pulse peak, so each tap adds its symbol step (2) times its current,
  // that tail and 16 fs/1 ps.
  function automatic real superposition_tolerance(input int pre, input int main, input int post);
    real swing;
    swing = tap_current(PRE, pre) * pulse_peak[PRE] + tap_current(MAIN, main) * pulse_peak[MAIN]
            + tap_current(POST, post) * pulse_peak[POST];
    return 50.0e-6 + 2.0 * swing * TAIL_FRACTION * 0.016;
  endfunction

  // Step response of a tap at a time after its edge; past the record it repeats its last UI
  function automatic real step_at(input int tap, input real time_ps);
    real position;
    real share;
    int  index;
    int  first;
    int  second;
    if (time_ps <= 0.0)
      return 0.0;
    position = time_ps / step_ps;
    index = int'($floor(position));
    share = position - real'(index);
    first = settled_index(index);
    second = settled_index(index + 1);
    return (1.0 - share) * steps[tap * length + first] + share * steps[tap * length + second];
  endfunction

  function automatic int settled_index(input int index);
    if (index < length)
      return index;
    return length - PHASES + ((index - length) % PHASES);
  endfunction

  // Start time of a slot, odd slots moved by half the UI mismatch
  function automatic real slot_time(input int slot, input real mismatch_ps);
    return real'(slot) * ui_ps + ((slot % 2 == 1) ? mismatch_ps / 2.0 : 0.0);
  endfunction

  // Symbol that a tap line carries in a slot of the record
  // The post line carries in slot 0 the bit sent before the record, as the live line does. Any
  // other first symbol would drop the live edge at the start of slot 1, and the lone shift of
  // the edge after it, which the step's repeated last UI carries into every sample.
  function automatic int tap_symbol(input int tap, input int slot);
    int bit_index;
    bit_index = slot + (tap == PRE ? 1 : (tap == POST ? -1 : 0));
    if (bit_index < 0)
      return record_lead_bit != 0 ? 1 : -1;
    if (bit_index >= record_bits.size())
      bit_index = record_bits.size() - 1;
    return record_bits[bit_index] != 0 ? 1 : -1;
  endfunction

  // Far end of one tap at unit current, at a time after slot 0 of the record
  // Before slot 0 each line is taken to have held its first symbol.
  function automatic real unit_far_end(input int tap, input real time_ps, input real mismatch_ps);
    real value;
    int  previous;
    int  now;
    int  last_edge;
    value = real'(tap_symbol(tap, 0)) * step_at(tap, time_ps + real'((length / PHASES + 2) * PHASES) * step_ps);
    previous = tap_symbol(tap, 0);
    last_edge = -2;
    for (int slot = 1; slot < record_bits.size(); slot++) begin
      now = tap_symbol(tap, slot);
      if (now != previous) begin
        value += real'(now - previous)
                 * step_at(tap, time_ps - slot_time(slot, mismatch_ps) - edge_shift(tap, slot - last_edge == 1));
        last_edge = slot;
      end
      previous = now;
    end
    return value;
  endfunction

  // Shift of an edge, moved when it ends a lone bit
  // The tap line does not settle within one UI, so the next edge crosses early, and the
  // predriver passes that crossing on at full swing. An early edge acts before its line toggles
  // in the live far end, which is harmless because nothing reaches the far end within the
  // line's delay.
  function automatic real edge_shift(input int tap, input bit lone);
    return lone ? lone_shift_ps[tap] : 0.0;
  endfunction

  // Sampling time of a bit at a phase, phases centred on the eye
  function automatic real sample_time(input int bit_index, input int phase);
    return real'(bit_index) * ui_ps + real'(centre_index + phase - PHASES / 2) * step_ps;
  endfunction

  // Centre the phases on the widest-open phase within a UI either side of the main cursor
  function automatic void centre_eye(input int pre, input int main, input int post, input real mismatch_ps);
    real weight [TAP_COUNT];
    real lowest_one;
    real highest_zero;
    real value;
    real height;
    real best_height;
    int  first;
    first = first_eye_bit();
    if (eye_bit_count() < MIN_EYE_BITS)
      $fatal(1, "model: the record is too short to centre the eye");
    weight[PRE] = tap_current(PRE, pre);
    weight[MAIN] = tap_current(MAIN, main);
    weight[POST] = tap_current(POST, post);
    best_height = -1.0e9;
    centre_index = cursor_index;
    for (int offset = -PHASES; offset < PHASES; offset++) begin
      lowest_one = 1.0e9;
      highest_zero = -1.0e9;
      for (int n = first; n < first + eye_bit_count(); n++) begin
        value = 0.0;
        for (int tap = 0; tap < TAP_COUNT; tap++)
          value += weight[tap] * unit_far_end(tap, real'(n) * ui_ps + real'(cursor_index + offset) * step_ps,
                                              mismatch_ps);
        if (record_bits[n] != 0 && value < lowest_one)
          lowest_one = value;
        if (record_bits[n] == 0 && value > highest_zero)
          highest_zero = value;
      end
      height = lowest_one - highest_zero;
      if (height > best_height) begin
        best_height = height;
        centre_index = cursor_index + offset;
      end
    end
  endfunction

  // First bit whose samples see the whole pulse record
  function automatic int first_eye_bit();
    return (length + PHASES - 1) / PHASES + 1;
  endfunction

  // Eye bits end where the bit record still holds every bit that reaches their samples
  // A sample sits up to a UI past the main cursor, and the pre line runs a bit ahead, so the
  // record must hold the main cursor's delay and three bits more past the last eye bit.
  function automatic int eye_bit_count();
    return record_bits.size() - first_eye_bit() - (cursor_index + PHASES - 1) / PHASES - 3;
  endfunction

  // Take the unit far end of every tap at every sample of the record
  function automatic void prepare_record(input real mismatch_ps);
    int count;
    count = eye_bit_count();
    if (count < MIN_EYE_BITS)
      $fatal(1, "model: the record leaves %0d bits for the eye, at least %0d are needed", count, MIN_EYE_BITS);
    record_mismatch_ps = mismatch_ps;
    unit_bits = count;
    unit_samples = new[TAP_COUNT * count * PHASES];
    for (int tap = 0; tap < TAP_COUNT; tap++)
      for (int n = 0; n < count; n++)
        for (int phase = 0; phase < PHASES; phase++)
          unit_samples[(tap * count + n) * PHASES + phase] =
            unit_far_end(tap, sample_time(first_eye_bit() + n, phase), mismatch_ps);
  endfunction

  function automatic real tap_current(input int tap, input int code);
    if (code < 0 || code >= CODE_COUNT[tap])
      $fatal(1, "model: %s code %0d is out of range", TAP_NAME[tap], code);
    return current[tap][code];
  endfunction

  // Inner height at one phase of a sample matrix (bits x phases), lowest 1 less highest 0
  function automatic real inner_height(ref real samples [], input int bits [], input int phase);
    real lowest_one;
    real highest_zero;
    bit  have_one;
    bit  have_zero;
    have_one = 1'b0;
    have_zero = 1'b0;
    lowest_one = 0.0;
    highest_zero = 0.0;
    for (int n = 0; n < bits.size(); n++) begin
      if (bits[n] != 0) begin
        if (!have_one || samples[n * PHASES + phase] < lowest_one)
          lowest_one = samples[n * PHASES + phase];
        have_one = 1'b1;
      end else begin
        if (!have_zero || samples[n * PHASES + phase] > highest_zero)
          highest_zero = samples[n * PHASES + phase];
        have_zero = 1'b1;
      end
    end
    if (!have_one || !have_zero)
      $fatal(1, "model: an eye needs both ones and zeros");
    return lowest_one - highest_zero;
  endfunction

  // Eye height at the best phase, and the width between interpolated edges of the height
  task automatic measure_eye(ref real samples [], input int bits [],
                             output real height, output real width_ui, output int best);
    real heights [PHASES];
    real left;
    real right;
    if (bits.size() < MIN_EYE_BITS)
      $fatal(1, "model: an eye over %0d bits, at least %0d are needed", bits.size(), MIN_EYE_BITS);
    best = 0;
    for (int phase = 0; phase < PHASES; phase++) begin
      heights[phase] = inner_height(samples, bits, phase);
      if (heights[phase] > heights[best])
        best = phase;
    end
    height = heights[best];
    if (height <= 0.0) begin
      width_ui = 0.0;
      return;
    end
    right = real'(PHASES - 1);
    for (int phase = best + 1; phase < PHASES; phase++)
      if (heights[phase] <= 0.0) begin
        right = real'(phase - 1) + heights[phase - 1] / (heights[phase - 1] - heights[phase]);
        break;
      end
    left = 0.0;
    for (int phase = best - 1; phase >= 0; phase--)
      if (heights[phase] <= 0.0) begin
        left = real'(phase + 1) - heights[phase + 1] / (heights[phase + 1] - heights[phase]);
        break;
      end
    width_ui = (right - left) / real'(PHASES);
  endtask

  // Far-end samples of the record at a tap setting
  function automatic void record_samples(input int pre, input int main, input int post, ref real samples []);
    real weight [TAP_COUNT];
    weight[PRE] = tap_current(PRE, pre);
    weight[MAIN] = tap_current(MAIN, main);
    weight[POST] = tap_current(POST, post);
    samples = new[unit_bits * PHASES];
    for (int i = 0; i < unit_bits * PHASES; i++)
      samples[i] = weight[PRE] * unit_samples[i]
                   + weight[MAIN] * unit_samples[unit_bits * PHASES + i]
                   + weight[POST] * unit_samples[2 * unit_bits * PHASES + i];
  endfunction

  function automatic void record_eye_bits(ref int bits []);
    bits = new[unit_bits];
    for (int n = 0; n < unit_bits; n++)
      bits[n] = record_bits[first_eye_bit() + n];
  endfunction

  // Eye of the record at a tap setting
  task automatic setting_eye(input int pre, input int main, input int post,
                             output real height, output real width_ui, output int best);
    real samples [];
    int  bits [];
    record_samples(pre, main, post, samples);
    record_eye_bits(bits);
    measure_eye(samples, bits, height, width_ui, best);
  endtask

endpackage
