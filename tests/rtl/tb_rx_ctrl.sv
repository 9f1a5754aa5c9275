module tb_rx_ctrl;

  import rx_ctrl_cfg_pkg::*;

  // a toy lane: cursor channel, tt detector law, ideal comparator and slicers, times in ps
  localparam real Ui = 62.5;
  localparam real T0 = 100.0;
  localparam real BcLatency = 100000.0;
  localparam int  Symbols = 127;

  logic        ck2g = 1'b0;
  logic        rst_n = 1'b0;
  logic [7:0]  din = 8'h00, ein = 8'h00;
  logic        cmp = 1'b0;
  logic        ck1g;
  logic [15:0] data, err, pi_q;
  logic        pi_si, pi_sq;
  logic [5:0]  lad_rd, lad_th;
  logic        pk_en, pk_rst, pk_pol, pk_ref;
  logic [1:0]  pk_rng;
  logic        bc_valid;
  logic [1:0]  bc_mode;
  logic [2:0]  bc_pre;
  logic [4:0]  bc_post;
  logic [3:0]  reg_addr = 4'h0;
  logic [15:0] reg_wdata = 16'h0000;
  logic        reg_we = 1'b0;
  logic [15:0] reg_rdata;
  logic        trained, locked, fail;

  rx_ctrl dut (.*);

  always #250 ck2g = ~ck2g;

  // plusargs
  real    cursor [5];
  real    swing, ppm, ui_tx, delay_ui, noise_mv, reference_gain, d_gain_positive, d_gain_negative;
  real    d_gain [2];
  real    law_peak [6][8];
  real    law_reading [6][8];
  real    reference [2];
  real    taps [64];
  real    baseline [6];
  integer stuck, run_cycles, minimum, timeout_scale, d_plus, d_minus, reading_word, level_word, file, index, point, seed;

  // transmitter state, applied 100 ns after each strobe
  integer      mode_now = 0, pre_now = 0, post_now = 0;
  integer      mode_next = 0, pre_next = 0, post_next = 0;
  real         apply_time = -1.0;
  real         last_strobe = -1.0e9;
  integer      prbs [Symbols];
  logic [6:0]  lfsr;

  function automatic integer symbol(input integer mode, input integer n);
    integer phase;
    phase = n % 32;
    if (n < 0) return 0;
    unique case (mode)
      1: return phase == 0 ? 1 : phase == 16 ? -1 : 0;
      2: return phase == 0 ? -1 : phase == 1 ? 1 : 0;
      3: return 2 * prbs[n % Symbols] - 1;
      default: return 0;
    endcase
  endfunction

  function automatic real level(input integer mode, input integer pre, input integer post, input integer n);
    integer main;
    main = 32 - pre - (post < 0 ? -post : post);
    return (-pre * symbol(mode, n + 1) + main * symbol(mode, n) + post * symbol(mode, n - 1)) / 32.0;
  endfunction

  // cursor j of the pulse at tau = j UI, cos^2 between them, tabulated every 1/64 UI from -2 UI
  real pulse_table [385];

  task automatic tabulate;
    real value, x, tau;
    integer j, k;
    for (k = 0; k < 385; k = k + 1) begin
      tau = -2.0 + k / 64.0;
      value = 0.0;
      for (j = -1; j <= 3; j = j + 1) begin
        x = tau - j;
        if (x > -1.0 && x < 1.0) value = value + cursor[j + 1] * $cos(3.14159265 * x / 2.0) ** 2;
      end
      pulse_table[k] = swing * value;
    end
  endtask

  // levels of the pattern in use over one period, since a symbol repeats every 32 or 127 from n = 0
  real    level_table [Symbols];
  integer period;

  task automatic tabulate_levels;
    integer k;
    period = mode_now == 3 ? Symbols : 32;
    for (k = 0; k < period; k = k + 1) level_table[k] = level(mode_now, pre_now, post_now, period + k);
  endtask

  // received signal at tau UI, the symbols' levels times the pulse interpolated in its table
  // the slicers call this eight times a ck2g edge and pilot_peak() 512 times a pattern change, so the levels
  // come from the table wherever n > 0, and a zero level is skipped because its term adds a signed zero that
  // leaves the sum as it is
  // for tau >= 0 the symbol first - 4 lies at 4 UI or more, past the table, so the sum starts at first - 3
  function automatic real received(input real tau);
    real position, value, y;
    integer n, first, k;
    first = $rtoi(tau);
    y = 0.0;
    for (n = tau < 0.0 ? first - 4 : first - 3; n <= first + 2; n = n + 1) begin
      value = n > 0 ? level_table[n % period] : level(mode_now, pre_now, post_now, n);
      if (value == 0.0) continue;
      position = (tau - n + 2.0) * 64.0;
      if (position <= 0.0 || position >= 384.0) continue;
      k = $rtoi(position);
      y = y + value * (pulse_table[k] + (position - k) * (pulse_table[k + 1] - pulse_table[k]));
    end
    return y;
  endfunction

  // the pilot's peak over one period, either polarity
  function automatic real pilot_peak(input logic negative);
    real y, peak;
    integer k;
    peak = 0.0;
    for (k = 0; k < 256; k = k + 1) begin
      y = received(64.0 + k / 8.0);
      if (negative) y = -y;
      if (y > peak) peak = y;
    end
    return peak;
  endfunction

  function automatic real law(input integer which, input real peak_mv);
    integer k;
    k = 1;
    while (k < 7 && law_peak[which][k] < peak_mv) k = k + 1;
    return law_reading[which][k - 1] + (peak_mv - law_peak[which][k - 1])
           * (law_reading[which][k] - law_reading[which][k - 1]) / (law_peak[which][k] - law_peak[which][k - 1]);
  endfunction

  // detector hold in the tap domain, and the comparator on the tap of the cycle before
  // pilot D reads as pilot P at d_gain of its peak, 0.85 to 0.87 in polarity 0 and 0.93 to 0.95 in polarity 1 at tt
  real hold;
  real peak [2];
  always @(posedge ck1g) begin
    if (pk_ref) hold = baseline[{pk_rng, pk_pol}] + reference_gain * reference[pk_pol];
    else if (mode_now == 0) hold = baseline[{pk_rng, pk_pol}];
    else if (mode_now == 2) hold = baseline[{pk_rng, pk_pol}] + law({pk_rng, pk_pol}, d_gain[pk_pol] * peak[pk_pol]);
    else hold = baseline[{pk_rng, pk_pol}] + law({pk_rng, pk_pol}, peak[pk_pol]);
    cmp <= stuck == 0 ? 1'b0 : stuck == 1 ? 1'b1 : hold > taps[lad_rd];
  end

  // back-channel
  always @(posedge ck1g) begin
    if (bc_valid) begin
      if ($realtime - last_strobe < BcLatency) $display("ERROR strobe %0.1f ns after the last", ($realtime - last_strobe) / 1000.0);
      if (bc_pre > 3'd4 || $signed(bc_post) < -5'sd11 || $signed(bc_post) > 5'sd6) $display("ERROR back-channel field out of range");
      last_strobe = $realtime;
      mode_next = bc_mode;
      pre_next = bc_pre;
      post_next = $signed(bc_post);
      apply_time = $realtime + BcLatency;
    end
    if (apply_time >= 0.0 && $realtime >= apply_time) begin
      mode_now = mode_next;
      pre_now = pre_next;
      post_now = post_next;
      apply_time = -1.0;
      tabulate_levels();
      peak[0] = pilot_peak(1'b0);
      peak[1] = pilot_peak(1'b1);
    end
  end

  // interpolator code from its controls, unwrapped into the sampling phase
  integer units, quadrant, code, previous_code, steps, changes, last_change, cycle;
  always @(posedge ck1g) begin
    cycle = cycle + 1;
    units = $countones(pi_q);
    quadrant = pi_sq ? (pi_si ? 2 : 3) : (pi_si ? 1 : 0);
    code = (16 * quadrant + (quadrant % 2 == 0 ? units : 16 - units)) % 64;
    if (code != previous_code) begin
      if ((code - previous_code + 64) % 64 == 1) steps = steps + 1;
      else if ((previous_code - code + 64) % 64 == 1) steps = steps - 1;
      else $display("ERROR interpolator code jumped from %0d to %0d", previous_code, code);
      if (cycle - last_change < 4) $display("ERROR interpolator steps %0d cycles apart", cycle - last_change);
      last_change = cycle;
      changes = changes + 1;
      previous_code = code;
    end
  end

  // slicers, eight samples a ck2g edge, bit 0 earliest
  integer sample, bit_index;
  real    y, sample_time;
  always @(posedge ck2g) begin
    for (bit_index = 0; bit_index < 8; bit_index = bit_index + 1) begin
      sample_time = sample * Ui + steps * 125.0 / 64.0;
      y = received((sample_time - T0) / (Ui * ui_tx) - delay_ui) + $dist_normal(seed, 0, 100) * noise_mv / 100.0;
      din[bit_index] <= y > 0.0;
      ein[bit_index] <= y > 6.0 * lad_th;
      sample = sample + 1;
    end
  end

  // sequencer state changes, from the status register's own field
  logic [3:0] state_seen = 4'hF;
  always @(posedge ck1g) begin
    if (dut.u_train_seq.state_q != state_seen) begin
      state_seen = dut.u_train_seq.state_q;
      $display("state = %0d,%0d", cycle, state_seen);
    end
  end

  task automatic write_register(input logic [3:0] address, input logic [15:0] value);
    @(negedge ck1g);
    reg_addr = address;
    reg_wdata = value;
    reg_we = 1'b1;
    @(negedge ck1g);
    reg_we = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [15:0] value);
    @(negedge ck1g);
    reg_addr = address;
    @(negedge ck1g);
    value = reg_rdata;
  endtask

  logic [15:0] value;
  integer      lock_cycle, train_cycle;
  real         first_peak, first_reading;

  initial begin
    cursor[0] = 15.0;
    cursor[1] = 140.0;
    cursor[2] = 40.0;
    cursor[3] = 12.0;
    cursor[4] = 4.0;
    if (!$value$plusargs("swing=%f", swing)) swing = 1.0;
    if (!$value$plusargs("ppm=%f", ppm)) ppm = 0.0;
    if (!$value$plusargs("delay=%f", delay_ui)) delay_ui = 2.3;
    if (!$value$plusargs("noise=%f", noise_mv)) noise_mv = 3.0;
    if (!$value$plusargs("reference_gain=%f", reference_gain)) reference_gain = 1.0;
    if (!$value$plusargs("d_gain=%f", d_gain_positive)) d_gain_positive = 0.865;
    if (!$value$plusargs("d_gain_negative=%f", d_gain_negative)) d_gain_negative = 0.94;
    d_gain[0] = d_gain_positive;
    d_gain[1] = d_gain_negative;
    if (!$value$plusargs("d_plus=%d", d_plus)) d_plus = DPlusDefault;
    if (!$value$plusargs("d_minus=%d", d_minus)) d_minus = DMinusDefault;
    if (!$value$plusargs("reading=%d", reading_word)) reading_word = -1;
    if (!$value$plusargs("level=%d", level_word)) level_word = -1;
    if (!$value$plusargs("stuck=%d", stuck)) stuck = 2;
    if (!$value$plusargs("cycles=%d", run_cycles)) run_cycles = 20000;
    if (!$value$plusargs("minimum=%d", minimum)) minimum = -1;
    if (!$value$plusargs("timeout_scale=%d", timeout_scale)) timeout_scale = -1;
    if (!$value$plusargs("baseline=%f", first_peak)) first_peak = 1.0;
    for (index = 0; index < 6; index = index + 1) baseline[index] = first_peak + 0.4 * index;
    ui_tx = 1.0 / (1.0 + ppm * 1e-6);
    tabulate();
    tabulate_levels();
    peak[0] = 0.0;
    peak[1] = 0.0;
    seed = 7;
    lfsr = 7'h7F;
    for (index = 0; index < Symbols; index = index + 1) begin
      prbs[index] = lfsr[6] ^ lfsr[5];
      lfsr = {lfsr[5:0], lfsr[6] ^ lfsr[5]};
    end

    file = $fopen("tables.txt", "r");
    if (file == 0) $fatal(1, "FATAL no tables.txt");
    for (index = 0; index < 64; index = index + 1) begin
      if ($fscanf(file, "%f\n", first_peak) != 1) $fatal(1, "FATAL short tap table");
      taps[index] = first_peak;
    end
    for (index = 0; index < 6; index = index + 1) begin
      for (point = 0; point < 8; point = point + 1) begin
        if ($fscanf(file, "%f %f\n", first_peak, first_reading) != 2) $fatal(1, "FATAL short law");
        law_peak[index][point] = first_peak;
        law_reading[index][point] = first_reading;
      end
    end
    if ($fscanf(file, "%f %f\n", first_peak, first_reading) != 2) $fatal(1, "FATAL no reference");
    reference[0] = first_peak;
    reference[1] = first_reading;

    sample = 0;
    steps = 0;
    changes = 0;
    cycle = 0;
    previous_code = 0;
    last_change = -100;
    lock_cycle = -1;
    train_cycle = -1;
    repeat (5) @(posedge ck2g);
    rst_n = 1'b1;
    repeat (6) @(posedge ck1g);
    if (minimum >= 0) write_register(AddrMinimum, 16'(minimum));
    if (timeout_scale >= 0) write_register(AddrTimeout, 16'(timeout_scale));
    if (d_plus != DPlusDefault || d_minus != DMinusDefault) write_register(AddrReading, {4'(d_minus), 4'(d_plus), SettleDefault});
    if (reading_word >= 0) write_register(AddrReading, 16'(reading_word));
    if (level_word >= 0) write_register(AddrLevel, 16'(level_word));

    for (index = 0; index < run_cycles; index = index + 1) begin
      @(posedge ck1g);
      if (trained && train_cycle < 0) train_cycle = cycle;
      if (locked && lock_cycle < 0) lock_cycle = cycle;
      if (fail || (trained && $test$plusargs("until_trained"))) break;
      if (locked && cycle > lock_cycle + 2000) break;
    end

    $display("trained = %0d", trained);
    $display("locked = %0d", locked);
    $display("fail = %0d", fail);
    $display("train_cycle = %0d", train_cycle);
    $display("lock_cycle = %0d", lock_cycle);
    $display("changes = %0d", changes);
    for (index = 0; index < 16; index = index + 1) begin
      read_register(4'(index), value);
      $display("register_%0d = %0d", index, value);
    end
    $finish;
  end

endmodule
