`timescale 1ps / 1fs

module model_top;

  localparam real ResetRelease = 20000.0;
  localparam int  History = 64;
  localparam int  AfterFail = 200;
  localparam logic [3:0] StatusAddr = 4'h0;
  localparam logic [3:0] RpAddr = 4'h3;

  logic        rst_n;
  logic        ck2g, ck1g, cmp;
  logic [7:0]  din, ein;
  logic [15:0] data, err;
  logic [15:0] pi_q;
  logic        pi_si, pi_sq;
  logic [5:0]  lad_rd, lad_th;
  logic        pk_en, pk_rst, pk_pol, pk_ref;
  logic [1:0]  pk_rng;
  logic        bc_valid;
  logic [1:0]  bc_mode;
  logic [2:0]  bc_pre;
  logic [4:0]  bc_post;
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata, reg_rdata;
  logic        reg_we;
  logic        trained, locked, fail;
  logic [7:0]  expected, known;
  int          slip_steps;

  rx_ctrl dut (
    .ck2g, .rst_n, .din, .ein, .cmp, .ck1g, .data, .err, .pi_q, .pi_si, .pi_sq, .lad_rd, .lad_th,
    .pk_en, .pk_rst, .pk_pol, .pk_ref, .pk_rng, .bc_valid, .bc_mode, .bc_pre, .bc_post,
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata, .trained, .locked, .fail
  );

  rx_model model (
    .rst_n, .ck2g, .din, .ein, .cmp, .ck1g, .pi_q, .pi_si, .pi_sq, .lad_rd, .lad_th,
    .pk_en, .pk_rst, .pk_pol, .pk_ref, .pk_rng, .bc_valid, .bc_mode, .bc_pre, .bc_post,
    .expected, .known, .slip_steps
  );

  // run control
  longint bits_wanted, train_cycles;
  int     eye_wanted;

  initial begin
    if (!$value$plusargs("bits=%d", bits_wanted)) bits_wanted = 1000000;
    if (!$value$plusargs("train_cycles=%d", train_cycles)) train_cycles = 40000;
    if (!$value$plusargs("eye=%d", eye_wanted)) eye_wanted = 0;
    if (bits_wanted < 16 || train_cycles < 1) $fatal(1, "+bits must be at least 16 and +train_cycles positive");
  end

  // din words as presented, for the check of data
  logic [7:0] decided_at[History], expected_at[History], known_at[History];
  longint words;
  longint slips;
  bit     counting, stopping;

  always @(posedge ck2g) begin
    decided_at[words % History] = din;
    expected_at[words % History] = expected;
    known_at[words % History] = known;
    words++;
    if (counting && !stopping) slips += slip_steps;
  end

  // bits and errors of data against the symbols sent, once locked
  longint cycles, cycles_at_lock, bits, errors, lock_losses;
  int     latency;
  real    lock_time, stop_time;
  bit     locked_seen, was_locked, failed_seen, timed_out;
  longint cycles_at_fail;

  function automatic logic [15:0] pair(ref logic [7:0] words_at[History], input longint later);
    return {words_at[later % History], words_at[(later - 1) % History]};
  endfunction

  always @(posedge ck1g) begin
    cycles++;
    if (rst_n && !stopping) begin
      if (locked && !locked_seen) begin
        locked_seen = 1;
        lock_time = $realtime - ResetRelease;
        cycles_at_lock = cycles;
        counting = 1;
        latency = -1;
      end
      if (locked_seen && was_locked && !locked) lock_losses++;
      was_locked = locked;

      // data holds the word of the previous edge, so its din words lie a fixed count back
      if (counting && cycles > cycles_at_lock) begin
        if (latency < 0)
          for (int back = 0; back < History - 2; back++)
            if (words - back - 1 >= 1 && data == pair(decided_at, words - back - 1)) begin
              latency = back;
              break;
            end
        if (latency >= 0) begin
          bits += $countones(pair(known_at, words - latency - 1));
          errors += $countones((data ^ pair(expected_at, words - latency - 1)) & pair(known_at, words - latency - 1));
        end else if (cycles - cycles_at_lock > History) begin
          // data matches no pair of din words, so every bit counts as wrong
          bits += 16;
          errors += 16;
        end
      end

      if (fail && !failed_seen) begin
        failed_seen = 1;
        cycles_at_fail = cycles;
      end
      if (counting && bits >= bits_wanted) stopping = 1;
      if (counting && cycles - cycles_at_lock > 2 * bits_wanted / 16 + 4 * History) stopping = 1;
      if (failed_seen && cycles - cycles_at_fail >= AfterFail) stopping = 1;
      if (!locked_seen && !failed_seen && cycles > train_cycles) begin
        timed_out = 1;
        stopping = 1;
      end
      if (stopping) stop_time = $realtime;
    end
  end

  // reset, run, then read the registers and print
  logic [15:0] registers[16];
  real eye_height, eye_width;

  initial begin
    rst_n = 1'b0;
    reg_addr = 4'd0;
    reg_wdata = 16'h0000;
    reg_we = 1'b0;
    #(ResetRelease);
    rst_n = 1'b1;

    wait (stopping);
    for (int address = 0; address < 16; address++) begin
      reg_addr = 4'(address);
      repeat (3) @(posedge ck1g);
      registers[address] = reg_rdata;
    end

    $display("trained = %0d", trained);
    $display("locked = %0d", locked);
    $display("fail = %0d", fail);
    if (locked_seen) $display("lock_time_us = %0.4f", lock_time / 1.0e6);
    else $display("lock_time_us = nan");
    $display("timed_out = %0d", timed_out);
    $display("tap_pre = %0d", -model.tx_pre);
    $display("tap_post = %0d", model.tx_post);
    $display("pi_code = %0d", model.code_applied);
    $display("sample_offset_ps = %0.2f", model.sample_offset);
    $display("threshold_code = %0d", lad_th);
    $display("status = %0d", registers[StatusAddr]);
    // rP is held in 1/16 mV, all ones when over range; its code and range have no register
    if (registers[RpAddr] == 16'hFFFF) $display("rp_mv = nan");
    else $display("rp_mv = %0.4f", registers[RpAddr] / 16.0);
    $display("rp_code = %0d", dut.u_train_seq.rp_code_q);
    $display("rp_range = %0d", dut.u_train_seq.rp_range_q);
    $display("bits = %0d", bits);
    $display("errors = %0d", errors);
    $display("slips = %0d", slips);
    $display("lock_losses = %0d", lock_losses);
    if (locked_seen && latency >= 0) $display("data_latency_words = %0d", latency);
    else $display("data_latency_words = nan");
    $display("sim_time_us = %0.4f", stop_time / 1.0e6);
    for (int address = 0; address < 16; address++) $display("reg_%0d = %0d", address, registers[address]);
    if (eye_wanted) begin
      model.eye(model.tx_pre, model.tx_post, eye_height, eye_width);
      $display("eye_height_mvppd = %0.3f", 1.0e3 * eye_height);
      $display("eye_width_ui = %0.4f", eye_width);
    end
    $finish;
  end

  // event trace with +trace=FILE, one line per event, time in ns
  string trace_name;
  int    trace_file;

  function automatic string pattern_name(logic [1:0] mode);
    unique case (mode)
      2'd0:    return "idle";
      2'd1:    return "pilot_p";
      2'd2:    return "pilot_d";
      default: return "prbs7";
    endcase
  endfunction

  function automatic string state_name(logic [3:0] state);
    unique case (state)
      4'd0:    return "bias";
      4'd1:    return "idle";
      4'd2:    return "baseline";
      4'd3:    return "reference";
      4'd4:    return "post";
      4'd5:    return "pre";
      4'd6:    return "post_check";
      4'd7:    return "rp_check";
      4'd8:    return "prbs";
      4'd9:    return "level";
      4'd10:   return "scan";
      4'd11:   return "walk";
      4'd12:   return "settle";
      4'd13:   return "lock_check";
      4'd14:   return "locked";
      default: return "unknown";
    endcase
  endfunction

  function automatic string cause_name(logic [2:0] cause);
    unique case (cause)
      3'd0:    return "none";
      3'd1:    return "timeout";
      3'd2:    return "baseline_low";
      3'd3:    return "baseline_high";
      3'd4:    return "level_low";
      3'd5:    return "rp_low";
      default: return "unknown";
    endcase
  endfunction

  // sampled at each ck1g rising edge, so a time is within one cycle of its event
  initial begin
    logic [1:0] requested;
    int  last_state, last_pi, last_threshold;
    bit  trained_traced, locked_traced, fail_traced, stop_traced;
    real now;
    if ($value$plusargs("trace=%s", trace_name)) begin
      trace_file = $fopen(trace_name, "w");
      if (trace_file == 0) $fatal(1, "cannot open the trace file %s", trace_name);
      requested = 2'd0;
      last_state = -1;
      last_pi = -1;
      last_threshold = -1;
      @(posedge rst_n);
      $fdisplay(trace_file, "%0.3f release", $realtime / 1.0e3);
      forever begin
        @(posedge ck1g);
        now = $realtime / 1.0e3;
        if (bc_valid) begin
          requested = bc_mode;
          $fdisplay(trace_file, "%0.3f request mode=%s pre=%0d post=%0d", now, pattern_name(bc_mode), bc_pre,
                    $signed(bc_post));
        end
        if (dut.u_pk_reader.done)
          $fdisplay(trace_file, "%0.3f reading pattern=%s range=%0d polarity=%0d reference=%0d code=%0d", now,
                    pattern_name(requested), dut.u_pk_reader.code_range, pk_pol, pk_ref, dut.u_pk_reader.code);
        if (int'(dut.u_train_seq.state) != last_state) begin
          last_state = int'(dut.u_train_seq.state);
          $fdisplay(trace_file, "%0.3f state name=%s", now, state_name(dut.u_train_seq.state));
        end
        if (model.code_applied != last_pi) begin
          last_pi = model.code_applied;
          $fdisplay(trace_file, "%0.3f pi code=%0d", now, model.code_applied);
        end
        if (int'(lad_th) != last_threshold) begin
          last_threshold = int'(lad_th);
          $fdisplay(trace_file, "%0.3f threshold code=%0d", now, lad_th);
        end
        if (trained && !trained_traced) begin
          trained_traced = 1;
          $fdisplay(trace_file, "%0.3f trained", now);
        end
        if (locked && !locked_traced) begin
          locked_traced = 1;
          $fdisplay(trace_file, "%0.3f locked", now);
        end
        if (fail && !fail_traced) begin
          fail_traced = 1;
          $fdisplay(trace_file, "%0.3f fail cause=%s", now, cause_name(dut.u_train_seq.cause));
        end
        if (stopping && !stop_traced) begin
          stop_traced = 1;
          $fdisplay(trace_file, "%0.3f stop", now);
        end
      end
    end
  end

  final if (trace_file != 0) $fclose(trace_file);

endmodule
