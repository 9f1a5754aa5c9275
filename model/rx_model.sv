`timescale 1ps / 1fs

module rx_model (
  input  logic       rst_n,
  output logic       ck2g,
  output logic [7:0] din,
  output logic [7:0] ein,
  output logic       cmp,
  input  logic       ck1g,
  input  logic [15:0] pi_q,
  input  logic       pi_si,
  input  logic       pi_sq,
  input  logic [5:0] lad_rd,
  input  logic [5:0] lad_th,
  input  logic       pk_en,
  input  logic       pk_rst,
  input  logic       pk_pol,
  input  logic       pk_ref,
  input  logic [1:0] pk_rng,
  input  logic       bc_valid,
  input  logic [1:0] bc_mode,
  input  logic [2:0] bc_pre,
  input  logic [4:0] bc_post,
  output logic [7:0] expected,
  output logic [7:0] known,
  output int         slip_steps
);

  localparam real T0 = 100.0;
  localparam real Swing = 0.225;
  localparam real TapSteps = 32.0;
  localparam real BackChannelLatency = 100000.0;
  localparam real DinSetup = 10.0;
  localparam int  Ring = 8192;
  localparam int  PilotPeriod = 32;
  localparam int  PrbsPeriod = 127;
  localparam int  ModeIdle = 0;
  localparam int  ModePilotP = 1;
  localparam int  ModePilotD = 2;
  localparam int  ModePrbs = 3;

  typedef real real_list[$];

  // params file
  real_list table_[string];
  string params_file;

  real vdd, mid, ui, pulse_dt, dc_gain, coupling_tau, sample_delay, deser_latency;
  real threshold_step, cmp_offset, settle_up, settle_down;
  real noise, jitter, detector_noise;
  real pi_delay[64];
  real reading_taps[64];
  real reference[2];
  real baseline[6];
  real slicer_offset[4];
  // laws by law_index(pattern, range, polarity), flat because arrays of queues index wrongly in verilator 5.046
  localparam int LawPoints = 64;
  real law_peak[12][LawPoints];
  real law_reading[12][LawPoints];
  int  law_count[12];
  real pulse[];

  // case overrides
  string channel;
  real ppm, swing, post_echo, pre_echo, baseline_shift, phase_shift, reference_scale;
  int  coupling_on, cmp_stuck, pi_fault_cycle;
  longint unsigned seed;

  // derived
  real ui_tx, coupling_gain, coupling_alpha, peak_delay, pulse_span;
  bit  loaded;

  // last sample's instant less the peak of its nearest symbol
  real sample_offset;

  function automatic real_list lookup(string key, int count);
    if (!table_.exists(key)) $fatal(1, "params %s: no key %s", params_file, key);
    if (count > 0 && table_[key].size() != count)
      $fatal(1, "params %s: %s has %0d values, %0d expected", params_file, key, table_[key].size(), count);
    return table_[key];
  endfunction

  function automatic real scalar(string key);
    real_list values = lookup(key, 1);
    return values[0];
  endfunction

  task automatic read_params();
    int fd, got, count;
    string name, rest;
    real value;

    if (!$value$plusargs("params=%s", params_file)) $fatal(1, "no +params=FILE given");
    fd = $fopen(params_file, "r");
    if (fd == 0) $fatal(1, "params %s: cannot open", params_file);

    while (1) begin
      got = $fscanf(fd, "%s", name);
      if (got != 1) break;
      if (name.substr(0, 0) == "#") begin
        void'($fgets(rest, fd));
        continue;
      end
      if (table_.exists(name)) $fatal(1, "params %s: %s given twice", params_file, name);
      got = $fscanf(fd, "%d", count);
      if (got != 1 || count < 1) $fatal(1, "params %s: %s has no count", params_file, name);
      for (int i = 0; i < count; i++) begin
        got = $fscanf(fd, "%f", value);
        if (got != 1) $fatal(1, "params %s: %s has fewer than %0d values", params_file, name, count);
        if (value != value || value > 1.0e300 || value < -1.0e300)
          $fatal(1, "params %s: %s value %0d is not finite", params_file, name, i);
        table_[name].push_back(value);
      end
      rest = "";
      void'($fgets(rest, fd));
      if (!trailing_ok(rest)) $fatal(1, "params %s: unparsed text after %s: %s", params_file, name, rest);
    end
    $fclose(fd);
  endtask

  function automatic bit trailing_ok(string rest);
    for (int i = 0; i < rest.len(); i++) begin
      if (rest[i] == "#") return 1;
      if (rest[i] != " " && rest[i] != "\t" && rest[i] != "\n" && rest[i] != "\r") return 0;
    end
    return 1;
  endfunction

  function automatic int law_index(int pattern, int range_, int polarity);
    return 6 * pattern + 2 * range_ + polarity;
  endfunction

  task automatic load_law(int pattern, string letter);
    for (int r = 0; r < 3; r++)
      for (int q = 0; q < 2; q++) begin
        string key = $sformatf("law_%s_%0d_%0d", letter, r, q);
        real_list pairs = lookup(key, 0);
        if (pairs.size() < 4 || pairs.size() % 2 || pairs.size() > 2 * LawPoints)
          $fatal(1, "params %s: %s needs 2 to %0d pairs", params_file, key, LawPoints);
        if (pairs[0] != 0.0 || pairs[1] != 0.0) $fatal(1, "params %s: %s does not start at (0, 0)", params_file, key);
        for (int i = 0; i < pairs.size(); i += 2) begin
          if (i > 0 && (pairs[i] <= pairs[i - 2] || pairs[i + 1] <= pairs[i - 1]))
            $fatal(1, "params %s: %s does not rise", params_file, key);
          law_peak[law_index(pattern, r, q)][i / 2] = pairs[i];
          law_reading[law_index(pattern, r, q)][i / 2] = pairs[i + 1];
        end
        law_count[law_index(pattern, r, q)] = pairs.size() / 2;
      end
  endtask

  task automatic load();
    real_list values;
    real shifted[];
    int peak_index;

    read_params();
    vdd = scalar("vdd");
    mid = scalar("mid");
    ui = scalar("ui_ps");
    pulse_dt = scalar("pulse_dt_ps");
    dc_gain = scalar("dc_gain");
    coupling_tau = 1.0e3 * scalar("coupling_tau_ns");
    sample_delay = scalar("sample_delay_ps");
    deser_latency = scalar("deser_latency_ps");
    threshold_step = 1.0e-3 * scalar("threshold_step_mv");
    cmp_offset = scalar("cmp_offset_mv");
    settle_up = 1.0e3 * scalar("settle_up_ns");
    settle_down = 1.0e3 * scalar("settle_down_ns");
    noise = 1.0e-3 * scalar("noise_mv");
    jitter = scalar("jitter_ps");
    detector_noise = scalar("detector_noise_mv");
    void'(scalar("corner_index"));
    if (ui <= 0.0 || pulse_dt <= 0.0 || coupling_tau <= 0.0 || settle_up <= 0.0 || settle_down <= 0.0)
      $fatal(1, "params %s: ui, pulse spacing, coupling and settling must be positive", params_file);
    if (deser_latency <= DinSetup) $fatal(1, "params %s: deser_latency_ps must exceed the %0.0f ps setup of din", params_file, DinSetup);

    values = lookup("pi_delay_ps", 64);
    foreach (pi_delay[i]) pi_delay[i] = values[i] + phase_shift;
    values = lookup("reading_taps_mv", 64);
    foreach (reading_taps[i]) reading_taps[i] = values[i];
    values = lookup("reference_mv", 2);
    foreach (reference[i]) reference[i] = reference_scale * values[i];
    values = lookup("baseline_mv", 6);
    foreach (baseline[i]) baseline[i] = values[i];
    values = lookup("slicer_offset_mv", 4);
    foreach (slicer_offset[i]) slicer_offset[i] = 1.0e-3 * values[i];
    load_law(0, "p");
    load_law(1, "d");

    values = lookup(channel == "short" ? "pulse_short" : channel == "long" ? "pulse_long" : "pulse_24db", 0);
    if (values.size() * pulse_dt < 24.0 * ui) $fatal(1, "params %s: the %s pulse is shorter than 24 UI", params_file, channel);
    // echoes one UI either side: p'(tau) = swing (p(tau) + post_echo p(tau - UI) + pre_echo p(tau + UI))
    pulse = new[values.size()];
    foreach (pulse[i]) pulse[i] = swing * values[i];
    pulse_span = (pulse.size() - 1) * pulse_dt;
    shifted = new[pulse.size()];
    foreach (pulse[i]) shifted[i] = pulse[i] + post_echo * pulse_at(i * pulse_dt - ui) + pre_echo * pulse_at(i * pulse_dt + ui);
    pulse = shifted;

    peak_index = 0;
    foreach (pulse[i]) if (pulse[i] > pulse[peak_index]) peak_index = i;
    peak_delay = peak_index * pulse_dt;

    ui_tx = ui / (1.0 + ppm * 1.0e-6);
    coupling_gain = coupling_on ? dc_gain * Swing * swing : 0.0;
    coupling_alpha = 1.0 - $exp(-ui_tx / coupling_tau);
  endtask

  task automatic read_overrides();
    int value;
    if (!$value$plusargs("channel=%s", channel)) channel = "long";
    if (channel != "short" && channel != "long" && channel != "24db") $fatal(1, "+channel=%s is not short, long or 24db", channel);
    if (!$value$plusargs("ppm=%f", ppm)) ppm = 0.0;
    if (!$value$plusargs("swing=%f", swing)) swing = 1.0;
    if (!$value$plusargs("post_echo=%f", post_echo)) post_echo = 0.0;
    if (!$value$plusargs("pre_echo=%f", pre_echo)) pre_echo = 0.0;
    if (!$value$plusargs("baseline_shift_mv=%f", baseline_shift)) baseline_shift = 0.0;
    if (!$value$plusargs("reference_scale=%f", reference_scale)) reference_scale = 1.0;
    if (!$value$plusargs("phase_shift_ps=%f", phase_shift)) phase_shift = 0.0;
    if (!$value$plusargs("coupling=%d", coupling_on)) coupling_on = 1;
    if (!$value$plusargs("cmp_stuck=%d", cmp_stuck)) cmp_stuck = -1;
    if (!$value$plusargs("pi_fault=%d", pi_fault_cycle)) pi_fault_cycle = -1;
    if (!$value$plusargs("seed=%d", value)) value = 1;
    seed = 64'h9E37_79B9_7F4A_7C15 ^ longint'(value);
    if (swing <= 0.0) $fatal(1, "+swing must be positive");
    if (reference_scale < 0.0) $fatal(1, "+reference_scale must not be negative");
    if (cmp_stuck > 1) $fatal(1, "+cmp_stuck=%0d is not 0 or 1", cmp_stuck);
  endtask

  // random numbers: xorshift64*, Gaussian by Box-Muller
  bit  spare_ready;
  real spare;

  function automatic real uniform();
    seed ^= seed >> 12;
    seed ^= seed << 25;
    seed ^= seed >> 27;
    return (real'((seed * 64'd2685821657736338717) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real radius, angle;
    if (spare_ready) begin
      spare_ready = 0;
      return spare;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 2.0 * 3.141592653589793 * uniform();
    spare = radius * $sin(angle);
    spare_ready = 1;
    return radius * $cos(angle);
  endfunction

  // bench transmitter
  int  tx_symbol[Ring];
  real tx_level[Ring];
  real tx_coupling[Ring];
  byte tx_mode_of[Ring];
  byte tx_pre_of[Ring];
  byte tx_post_of[Ring];
  longint symbols_made, levels_made;
  int  tx_mode, tx_pre, tx_post;
  longint tx_mode_start;
  bit [6:0] prbs_state;

  typedef struct {
    real time_ps;
    int  mode;
    int  pre;
    int  post;
  } request_t;
  request_t requests[$];

  function automatic real launch(longint n);
    return T0 + n * ui_tx;
  endfunction

  function automatic int next_symbol(longint n);
    int position;
    bit bit_out;
    position = int'((n - tx_mode_start) % PilotPeriod);
    unique case (tx_mode)
      ModePilotP: return position == 0 ? 1 : position == 16 ? -1 : 0;
      ModePilotD: return position == 0 ? -1 : position == 1 ? 1 : 0;
      ModePrbs: begin
        bit_out = prbs_state[6] ^ prbs_state[5];
        prbs_state = {prbs_state[5:0], bit_out};
        return bit_out ? 1 : -1;
      end
      default: return 0;
    endcase
  endfunction

  // level_n = c_pre a(n+1) + c_main a(n) + c_post a(n-1), c_pre = -pre/32, c_post = post/32
  function automatic real fir(int ahead, int now, int behind, int pre, int post);
    real main_tap = (TapSteps - pre - (post < 0 ? -post : post)) / TapSteps;
    return (-pre * ahead + post * behind) / TapSteps + main_tap * now;
  endfunction

  function automatic void tx_extend(real t);
    int slot;
    real previous;
    while (launch(symbols_made) <= t + ui_tx) begin
      while (requests.size() > 0 && requests[0].time_ps <= launch(symbols_made)) begin
        if (requests[0].mode != tx_mode) begin
          tx_mode_start = symbols_made;
          if (requests[0].mode == ModePrbs) prbs_state = 7'h7F;
        end
        tx_mode = requests[0].mode;
        tx_pre = requests[0].pre;
        tx_post = requests[0].post;
        void'(requests.pop_front());
      end
      slot = int'(symbols_made % Ring);
      tx_symbol[slot] = next_symbol(symbols_made);
      tx_mode_of[slot] = byte'(tx_mode);
      tx_pre_of[slot] = byte'(tx_pre);
      tx_post_of[slot] = byte'(tx_post);
      symbols_made++;
    end
    while (levels_made + 1 < symbols_made) begin
      slot = int'(levels_made % Ring);
      tx_level[slot] = fir(tx_symbol[(slot + 1) % Ring], tx_symbol[slot],
                           levels_made > 0 ? tx_symbol[(slot + Ring - 1) % Ring] : 0,
                           tx_pre_of[slot], tx_post_of[slot]);
      // coupling low-pass s(n) = s(n-1) + alpha (level(n) - s(n-1)), taken off y as g s
      previous = levels_made > 0 ? tx_coupling[(slot + Ring - 1) % Ring] : 0.0;
      tx_coupling[slot] = previous + coupling_alpha * (tx_level[slot] - previous);
      levels_made++;
    end
  endfunction

  function automatic longint launched_by(real t);
    return longint'($floor((t - T0) / ui_tx));
  endfunction

  // p(tau), linear between samples, zero outside the characterised span
  function automatic real pulse_at(real tau);
    real x;
    int i;
    if (tau < 0.0 || tau >= pulse_span) return 0.0;
    x = tau / pulse_dt;
    i = int'($floor(x));
    return pulse[i] + (x - i) * (pulse[i + 1] - pulse[i]);
  endfunction

  // y(t) = sum_n level(n) p(t - T0 - n UI_tx) - g s(t)
  function automatic real signal_at(real t);
    longint last, first;
    real y;
    int slot;
    last = launched_by(t);
    if (last < 0) return 0.0;
    first = launched_by(t - pulse_span);
    if (first < 0) first = 0;
    y = 0.0;
    for (longint n = last; n >= first; n--) begin
      slot = int'(n % Ring);
      if (tx_level[slot] != 0.0) y += tx_level[slot] * pulse_at(t - launch(n));
    end
    return y - coupling_gain * tx_coupling[int'(last % Ring)];
  endfunction

  // p folded over a pattern period: sum_r p(tau + r L), tau taken modulo L
  function automatic real folded_pulse(real tau, real length);
    real sum = 0.0;
    tau -= length * $floor(tau / length);
    while (tau < pulse_span) begin
      sum += pulse_at(tau);
      tau += length;
    end
    return sum;
  endfunction

  function automatic void pattern_levels(int mode, int pre, int post, ref real levels[]);
    int period, symbols[];
    bit [6:0] state;
    bit bit_out;
    period = mode == ModePrbs ? PrbsPeriod : PilotPeriod;
    symbols = new[period];
    state = 7'h7F;
    for (int j = 0; j < period; j++) begin
      unique case (mode)
        ModePilotP: symbols[j] = j == 0 ? 1 : j == 16 ? -1 : 0;
        ModePilotD: symbols[j] = j == 0 ? -1 : j == 1 ? 1 : 0;
        ModePrbs: begin
          bit_out = state[6] ^ state[5];
          state = {state[5:0], bit_out};
          symbols[j] = bit_out ? 1 : -1;
        end
        default: symbols[j] = 0;
      endcase
    end
    levels = new[period];
    for (int j = 0; j < period; j++)
      levels[j] = fir(symbols[(j + 1) % period], symbols[j], symbols[(j + period - 1) % period], pre, post);
  endfunction

  // detector
  real hold, last_hold_update;
  int  peak_mode, peak_pre, peak_post;
  real peak_high, peak_low;
  bit  peak_valid;

  // extremes of the repeating pattern's y over one period, at the pulse's sample spacing
  function automatic void pattern_peaks(int mode, int pre, int post);
    real levels[], length, y;
    if (peak_valid && mode == peak_mode && pre == peak_pre && post == peak_post) return;
    peak_mode = mode;
    peak_pre = pre;
    peak_post = post;
    peak_valid = 1;
    peak_high = 0.0;
    peak_low = 0.0;
    if (mode == ModeIdle) return;
    pattern_levels(mode, pre, post, levels);
    length = levels.size() * ui;
    for (real t = 0.0; t < length; t += pulse_dt) begin
      y = 0.0;
      foreach (levels[j]) if (levels[j] != 0.0) y += levels[j] * folded_pulse(t - j * ui, length);
      if (y > peak_high) peak_high = y;
      if (y < peak_low) peak_low = y;
    end
  endfunction

  // reading(peak), piecewise linear through the law's points, the last segment extended
  function automatic real law_at(int pattern, int range_, int polarity, real peak_mv);
    int law = law_index(pattern, range_, polarity);
    int i;
    if (peak_mv <= 0.0) return 0.0;
    for (i = 1; i < law_count[law] - 1; i++) if (peak_mv <= law_peak[law][i]) break;
    return law_reading[law][i - 1] + (peak_mv - law_peak[law][i - 1])
         * (law_reading[law][i] - law_reading[law][i - 1]) / (law_peak[law][i] - law_peak[law][i - 1]);
  endfunction

  function automatic real hold_target(longint now_symbol);
    int slot, range_, polarity, mode;
    real idle, peak_mv, shift;
    range_ = int'(pk_rng);
    polarity = int'(pk_pol);
    idle = baseline[2 * range_ + polarity] + baseline_shift;
    if (!pk_en || now_symbol < 0) return idle;
    if (pk_ref) return idle + reference[polarity];
    slot = int'(now_symbol % Ring);
    mode = tx_mode_of[slot];
    if (mode == ModeIdle) return idle;
    pattern_peaks(mode, tx_pre_of[slot], tx_post_of[slot]);

    // the coupling's low-pass state moves every sample alike, so over a 32 UI period only the mean shifts a peak
    shift = coupling_gain * tx_coupling[slot];
    peak_mv = 1.0e3 * (polarity ? -peak_low + shift : peak_high - shift);
    return idle + law_at(mode == ModePilotD ? 1 : 0, range_, polarity, peak_mv);
  endfunction

  // interpolator code from the thermometer and axis signs
  logic [17:0] pi_word[64];
  int  code_applied, code_seen;
  logic [17:0] pi_last_raw;
  longint ck1g_cycles;
  longint cycles_at_change = -4;

  function automatic void build_pi_words();
    int quadrant, position, units;
    for (int code = 0; code < 64; code++) begin
      quadrant = code / 16;
      position = code % 16;
      units = quadrant == 0 || quadrant == 2 ? position : 16 - position;
      pi_word[code] = {1'(quadrant == 1 || quadrant == 2), 1'(quadrant >= 2), 16'((32'd1 << units) - 1)};
    end
  endfunction

  function automatic int pi_code_of(logic [17:0] raw);
    for (int code = 0; code < 64; code++) if (pi_word[code] == raw) return code;
    return -1;
  endfunction

  // phase(code) unwrapped: a step moves ck by the nearer way round the 125 ps period
  function automatic real phase_step(int from, int to);
    real period = 2.0 * ui;
    real step = pi_delay[to] - pi_delay[from];
    while (step > period / 2.0) step -= period;
    while (step <= -period / 2.0) step += period;
    return step;
  endfunction

  function automatic void follow_code(ref real phase);
    int code;
    logic [17:0] raw = {pi_si, pi_sq, pi_q};
    if (raw != pi_last_raw) begin
      pi_last_raw = raw;
      code = pi_code_of(raw);
      if (rst_n) assert (code >= 0)
        else $error("interpolator controls q=%h si=%b sq=%b are not a code of the picode map", pi_q, pi_si, pi_sq);
      if (code >= 0) code_seen = code;
    end
    code = code_seen;
    if (pi_fault_cycle >= 0 && ck1g_cycles >= pi_fault_cycle) code = (code + 2) % 64;
    if (code == code_applied) return;
    if (rst_n) begin
      assert ((code - code_applied + 64) % 64 == 1 || (code_applied - code + 64) % 64 == 1)
        else $error("interpolator code moved from %0d to %0d, more than one step", code_applied, code);
      assert (ck1g_cycles - cycles_at_change >= 4)
        else $error("interpolator code moved twice within %0d ck1g cycles", ck1g_cycles - cycles_at_change);
      cycles_at_change = ck1g_cycles;
    end
    phase += phase_step(code_applied, code);
    code_applied = code;
  endfunction

  // sampling, slicers and the deserialiser clock
  typedef struct {
    real time_ps;
    int  kind;
    logic [7:0] data;
    logic [7:0] error;
    logic [7:0] expected;
    logic [7:0] known;
    int  slips;
  } event_t;
  event_t pending[$];

  // waits under a femtosecond are dropped, so every delay is non-zero
  task automatic wait_until(real t);
    if (t - $realtime >= 1.0e-3) #(t - $realtime);
  endtask

  task automatic run_events(real limit);
    while (pending.size() > 0 && pending[0].time_ps <= limit) begin
      wait_until(pending[0].time_ps);
      unique case (pending[0].kind)
        0: begin
          din = pending[0].data;
          ein = pending[0].error;
          expected = pending[0].expected;
          known = pending[0].known;
          slip_steps = pending[0].slips;
        end
        1: ck2g = 1'b1;
        default: ck2g = 1'b0;
      endcase
      void'(pending.pop_front());
    end
  endtask

  initial begin : sampling
    longint m, nearest, previous_nearest;
    real phase, t, y, offset_data, offset_error, edge_time;
    logic [7:0] data_word, error_word, expected_word, known_word;
    int slips, bit_index, slot;

    ck2g = 1'b0;
    din = 8'h00;
    ein = 8'h00;
    cmp = 1'b0;
    expected = 8'h00;
    known = 8'h00;
    slip_steps = 0;
    read_overrides();
    load();
    build_pi_words();
    tx_mode = ModeIdle;
    prbs_state = 7'h7F;
    hold = baseline[0] + baseline_shift;
    loaded = 1;

    // start from the code that rx_ctrl shows in reset
    #1;
    pi_last_raw = {pi_si, pi_sq, pi_q};
    code_seen = pi_code_of(pi_last_raw);
    if (code_seen < 0) code_seen = 0;
    code_applied = code_seen;
    phase = pi_delay[code_applied];
    previous_nearest = -1;
    slips = 0;
    m = 0;
    forever begin
      t = m * ui + phase + sample_delay;
      if (t < $realtime) begin
        m++;
        continue;
      end
      run_events(t);
      wait_until(t);
      follow_code(phase);
      t = m * ui + phase + sample_delay;
      wait_until(t);

      // decision at the jittered instant
      tx_extend($realtime + ui);
      y = signal_at(t + jitter * gaussian()) + noise * gaussian();
      offset_data = slicer_offset[m % 2];
      offset_error = slicer_offset[2 + m % 2];
      bit_index = int'(m % 8);
      data_word[bit_index] = y + offset_data > 0.0;
      error_word[bit_index] = y + offset_error > lad_th * threshold_step;

      // symbol nearest the sample, for errors and slips
      nearest = longint'($floor((t - T0 - peak_delay) / ui_tx + 0.5));
      if (nearest >= 0 && nearest < symbols_made && symbols_made - nearest < Ring) begin
        slot = int'(nearest % Ring);
        expected_word[bit_index] = tx_symbol[slot] > 0;
        known_word[bit_index] = tx_mode_of[slot] == ModePrbs;
      end else begin
        expected_word[bit_index] = 1'b0;
        known_word[bit_index] = 1'b0;
      end
      if (previous_nearest >= 0 && nearest - previous_nearest != 1) slips++;
      previous_nearest = nearest;
      sample_offset = t - launch(nearest) - peak_delay;

      // word out deser_latency after its eighth decision
      if (bit_index == 7) begin
        edge_time = t + deser_latency;
        pending.push_back('{edge_time - DinSetup, 0, data_word, error_word, expected_word, known_word, slips});
        pending.push_back('{edge_time, 1, 8'h00, 8'h00, 8'h00, 8'h00, 0});
        pending.push_back('{edge_time + 4.0 * ui, 2, 8'h00, 8'h00, 8'h00, 8'h00, 0});
        slips = 0;
      end
      m++;
    end
  end

  // back-channel, detector hold and comparator, at each ck1g rising edge
  real last_strobe;
  bit  strobed;

  always @(posedge ck1g) begin : detector
    real now, target, tau, level;
    longint now_symbol;
    int range_, polarity;
    ck1g_cycles++;
    if (loaded) begin
      now = $realtime;
      tx_extend(now);
      now_symbol = launched_by(now);

      if (rst_n) begin
        assert (pk_rng != 2'd3) else $error("pk_rng is 3, which selects no range");
        if (bc_valid) begin
          assert (bc_pre <= 3'd4) else $error("bc_pre %0d is outside 0 to 4", bc_pre);
          assert ($signed(bc_post) >= -5'sd11 && $signed(bc_post) <= 5'sd6)
            else $error("bc_post %0d is outside -11 to +6", $signed(bc_post));
          // one femtosecond of rounding is allowed on the 100 ns
          assert (!strobed || now - last_strobe >= BackChannelLatency - 1.0e-3)
            else $error("bc_valid %0.3f ns after the last request, before it arrived", (now - last_strobe) / 1.0e3);
          requests.push_back('{now + BackChannelLatency, int'(bc_mode), int'(bc_pre), int'($signed(bc_post))});
          last_strobe = now;
          strobed = 1;
        end
      end

      // hold(t) = target + (hold - target) exp(-dt / tau), reset to the idle hold
      range_ = pk_rng == 2'd3 ? 2 : int'(pk_rng);
      polarity = int'(pk_pol);
      if (pk_rst) hold = baseline[2 * range_ + polarity] + baseline_shift;
      else begin
        target = hold_target(now_symbol);
        tau = target > hold ? settle_up : settle_down;
        hold = target + (hold - target) * $exp(-(now - last_hold_update) / tau);
      end
      last_hold_update = now;

      // comparator against the tap that lad_rd held over the last cycle
      level = hold + cmp_offset + detector_noise * gaussian();
      if (cmp_stuck >= 0) cmp <= 1'(cmp_stuck);
      else cmp <= level > reading_taps[lad_rd];
    end
  end

  // eye of the PRBS7 period at the taps in use, with no noise, offset or jitter
  function automatic void eye(int pre, int post, output real height, output real width);
    localparam int Phases = 64;
    localparam int Aperture = 4;
    real levels[], fold[PrbsPeriod], opening[], held[], length, delay, value, lowest_one, highest_zero, left, right;
    int count, best, left_index, right_index;
    bit [6:0] state;
    bit ones[PrbsPeriod];

    state = 7'h7F;
    foreach (ones[k]) begin
      ones[k] = state[6] ^ state[5];
      state = {state[5:0], ones[k]};
    end
    pattern_levels(ModePrbs, pre, post, levels);
    length = PrbsPeriod * ui;

    // opening(d) = min over +1 of y(k UI + d) - max over -1, d over four UI about the peak
    count = 4 * Phases;
    opening = new[count];
    for (int i = 0; i < count; i++) begin
      delay = peak_delay - 2.0 * ui + i * ui / Phases;
      foreach (fold[r]) fold[r] = folded_pulse(r * ui + delay, length);
      lowest_one = 1.0e9;
      highest_zero = -1.0e9;
      for (int k = 0; k < PrbsPeriod; k++) begin
        value = 0.0;
        for (int j = 0; j < PrbsPeriod; j++) value += levels[j] * fold[(k - j + PrbsPeriod) % PrbsPeriod];
        if (ones[k] && value < lowest_one) lowest_one = value;
        if (!ones[k] && value > highest_zero) highest_zero = value;
      end
      opening[i] = lowest_one - highest_zero;
    end

    // least opening within the aperture, then the zero crossings either side of the best
    held = new[count];
    best = 0;
    for (int i = 0; i < count; i++) begin
      held[i] = opening[i];
      for (int j = i - Aperture; j <= i + Aperture; j++)
        if (j >= 0 && j < count && opening[j] < held[i]) held[i] = opening[j];
      if (held[i] > held[best]) best = i;
    end
    height = held[best];
    width = 0.0;
    if (height <= 0.0) return;
    left_index = best;
    while (left_index > 0 && opening[left_index - 1] > 0.0) left_index--;
    right_index = best;
    while (right_index < count - 1 && opening[right_index + 1] > 0.0) right_index++;
    if (left_index == 0 || right_index == count - 1) $fatal(1, "the eye is still open at the end of its search");
    left = left_index - opening[left_index] / (opening[left_index] - opening[left_index - 1]);
    right = right_index + opening[right_index] / (opening[right_index] - opening[right_index + 1]);
    width = (right - left) / Phases;
  endfunction

endmodule
