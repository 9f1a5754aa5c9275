module cdr
  import rx_ctrl_cfg_pkg::CdrHold;
  import rx_ctrl_cfg_pkg::CdrLevel;
  import rx_ctrl_cfg_pkg::CdrAcquire;
  import rx_ctrl_cfg_pkg::CdrLoop;
  import rx_ctrl_cfg_pkg::LevelWindow;
  import rx_ctrl_cfg_pkg::ScanDwell;
  import rx_ctrl_cfg_pkg::ScanWords;
  import rx_ctrl_cfg_pkg::StepGap;
  import rx_ctrl_cfg_pkg::AccBits;
  import rx_ctrl_cfg_pkg::PropShift;
  import rx_ctrl_cfg_pkg::IntShift;
  import rx_ctrl_cfg_pkg::pi_controls;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic [1:0]  cmd,
  input  logic [15:0] rp_mv,
  input  logic [7:0]  threshold_step,
  input  logic [15:0] data,
  input  logic [15:0] err,
  output logic [5:0]  code,
  output logic [15:0] pi_q,
  output logic        pi_si,
  output logic        pi_sq,
  output logic [5:0]  lad_th,
  output logic        walking,
  output logic        acquired
);

  localparam logic signed [15:0] Threshold = 16'sd1 <<< AccBits;
  localparam logic signed [15:0] AccLimit  = 16'sd2 <<< AccBits;
  localparam logic signed [15:0] IntLimit  = 16'sd1 <<< (AccBits - 1);

  logic [1:0]        cmd_q;
  logic              entered;

  // word statistics
  logic [1:0]        tail_data_q;
  logic              tail_err_q;
  logic signed [5:0] vote_q, vote_d;
  logic signed [5:0] level_q, level_d;
  logic [4:0]        hits_q;
  logic              last_hit_q;
  logic [15:0]       left;

  assign left = {data[14:0], tail_data_q[1]};

  always_comb begin
    vote_d  = 6'sd0;
    level_d = 6'sd0;
    for (int index = 0; index < 15; index++) begin
      if (data[index] && left[index] != data[index + 1]) begin
        vote_d = err[index] == left[index] ? vote_d + 6'sd1 : vote_d - 6'sd1;
      end
    end
    // last bit of the previous word, now that its right neighbour is here
    if (tail_data_q[1] && tail_data_q[0] != data[0]) begin
      vote_d = tail_err_q == tail_data_q[0] ? vote_d + 6'sd1 : vote_d - 6'sd1;
    end
    for (int index = 0; index < 16; index++) begin
      if (data[index]) level_d = err[index] ? level_d + 6'sd1 : level_d - 6'sd1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tail_data_q <= 2'b00;
      tail_err_q  <= 1'b0;
      vote_q      <= 6'sd0;
      level_q     <= 6'sd0;
      hits_q      <= 5'd0;
      last_hit_q  <= 1'b0;
      cmd_q       <= CdrHold;
    end else begin
      tail_data_q <= data[15:14];
      tail_err_q  <= err[15];
      vote_q      <= vote_d;
      level_q     <= level_d;
      hits_q      <= 5'($countones(data & err));
      last_hit_q  <= data[15] & err[15];
      cmd_q       <= cmd;
    end
  end

  assign entered = cmd != cmd_q;

  // code stepper, one step modulo 64 and at most one every StepGap cycles
  logic [5:0]  code_q, code_d;
  logic [1:0]  gap_q, gap_d;
  logic        may_step;
  logic        step_up, step_down;
  logic [17:0] controls_q;

  assign may_step = gap_q == 2'(StepGap - 1);

  always_comb begin
    code_d = code_q;
    gap_d  = gap_q == 2'(StepGap - 1) ? gap_q : gap_q + 2'd1;
    if (may_step && (step_up || step_down)) begin
      code_d = step_up ? code_q + 6'd1 : code_q - 6'd1;
      gap_d  = 2'd0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code_q     <= 6'd0;
      gap_q      <= 2'd0;
      controls_q <= pi_controls(6'd0);
    end else begin
      code_q     <= code_d;
      gap_q      <= gap_d;
      controls_q <= pi_controls(code_d);
    end
  end

  // dLev from rP over the step, then sign-sign steps on the ones
  logic [5:0]        threshold_q, threshold_d;
  logic [15:0]       remainder_q, remainder_d;
  logic              dividing_q, dividing_d;
  logic [2:0]        window_q, window_d;
  logic signed [8:0] level_sum_q, level_sum_d;
  logic signed [8:0] level_next;

  assign level_next = level_sum_q + 9'(level_q);

  always_comb begin
    threshold_d = threshold_q;
    remainder_d = remainder_q;
    dividing_d  = dividing_q;
    window_d    = window_q;
    level_sum_d = level_sum_q;
    if (cmd == CdrLevel && entered) begin
      threshold_d = 6'd0;
      remainder_d = rp_mv;
      dividing_d  = 1'b1;
      window_d    = 3'd0;
      level_sum_d = 9'sd0;
    end else if (dividing_q) begin
      if (remainder_q >= {8'd0, threshold_step} && threshold_q != 6'd63) begin
        remainder_d = remainder_q - {8'd0, threshold_step};
        threshold_d = threshold_q + 6'd1;
      end else begin
        dividing_d = 1'b0;
      end
    end else if (cmd == CdrLevel || cmd == CdrLoop) begin
      window_d    = window_q + 3'd1;
      level_sum_d = level_next;
      if (window_q == 3'(LevelWindow - 1)) begin
        level_sum_d = 9'sd0;
        if (level_next > 9'sd0 && threshold_q != 6'd63) threshold_d = threshold_q + 6'd1;
        if (level_next < 9'sd0 && threshold_q != 6'd0) threshold_d = threshold_q - 6'd1;
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      threshold_q <= 6'd0;
      remainder_q <= 16'd0;
      dividing_q  <= 1'b0;
      window_q    <= 3'd0;
      level_sum_q <= 9'sd0;
    end else begin
      threshold_q <= threshold_d;
      remainder_q <= remainder_d;
      dividing_q  <= dividing_d;
      window_q    <= window_d;
      level_sum_q <= level_sum_d;
    end
  end

  // phase scan and walk back
  logic [6:0] index_q, index_d;
  logic [3:0] dwell_q, dwell_d;
  logic [6:0] count_q, count_d;
  logic [5:0] origin_q, origin_d;
  logic [6:0] best_q, best_d;
  logic [5:0] best_start_q, best_start_d;
  logic [6:0] best_length_q, best_length_d;
  logic [5:0] run_start_q, run_start_d;
  logic [6:0] run_length_q, run_length_d;
  logic       in_run_q, in_run_d;
  logic [6:0] head_length_q, head_length_d;
  logic       head_open_q, head_open_d;
  logic       walking_q, walking_d;
  logic       acquired_q, acquired_d;
  logic       walk_up_q, walk_up_d;
  logic [5:0] target_q, target_d;
  logic [6:0] run_next;
  logic [6:0] merged;
  logic [5:0] centre;

  assign run_next = in_run_q ? run_length_q + 7'd1 : 7'd1;
  assign merged   = run_next + head_length_q;

  always_comb begin
    index_d       = index_q;
    dwell_d       = dwell_q;
    count_d       = count_q;
    origin_d      = origin_q;
    best_d        = best_q;
    best_start_d  = best_start_q;
    best_length_d = best_length_q;
    run_start_d   = run_start_q;
    run_length_d  = run_length_q;
    in_run_d      = in_run_q;
    head_length_d = head_length_q;
    head_open_d   = head_open_q;
    walking_d     = walking_q;
    acquired_d    = acquired_q;
    walk_up_d     = walk_up_q;
    target_d      = target_q;
    centre        = 6'd0;

    if (cmd == CdrAcquire && entered) begin
      index_d     = 7'd0;
      dwell_d     = 4'd0;
      count_d     = 7'd0;
      origin_d    = code_q;
      walking_d   = 1'b0;
      acquired_d  = 1'b0;
      in_run_d    = 1'b0;
      head_open_d = 1'b0;
    end else if (cmd == CdrAcquire && !walking_q && !acquired_q) begin
      dwell_d = dwell_q + 4'd1;

      // ones above dLev over 127 consecutive bits, which hold exactly 64 ones of PRBS7
      if (dwell_q >= 4'(ScanDwell - 1 - ScanWords) && dwell_q <= 4'(ScanDwell - 2)) begin
        count_d = count_q + 7'(hits_q);
        if (dwell_q == 4'(ScanDwell - 2)) count_d = count_q + 7'(hits_q) - 7'(last_hit_q);
      end

      // centre of the longest run of codes at the most ones, wrapping round the scan
      if (dwell_q == 4'(ScanDwell - 1)) begin
        count_d = 7'd0;
        index_d = index_q + 7'd1;
        if (index_q == 7'd0 || count_q > best_q) begin
          best_d        = count_q;
          best_start_d  = 6'(index_q);
          best_length_d = 7'd1;
          run_start_d   = 6'(index_q);
          run_length_d  = 7'd1;
          in_run_d      = 1'b1;
          head_length_d = index_q == 7'd0 ? 7'd1 : 7'd0;
          head_open_d   = index_q == 7'd0;
        end else if (count_q == best_q) begin
          run_start_d  = in_run_q ? run_start_q : 6'(index_q);
          run_length_d = run_next;
          in_run_d     = 1'b1;
          if (run_next > best_length_q) begin
            best_start_d  = run_start_d;
            best_length_d = run_next;
          end
          if (head_open_q) head_length_d = head_length_q + 7'd1;
        end else begin
          in_run_d    = 1'b0;
          head_open_d = 1'b0;
        end

        if (index_q == 7'd63) begin
          if (count_q == best_q && !head_open_q && head_length_q != 7'd0 && merged > best_length_d) begin
            best_start_d  = run_start_d;
            best_length_d = merged;
          end
          centre    = best_start_d + 6'((best_length_d - 7'd1) >> 1);
          target_d  = origin_q + centre;
          walk_up_d = 7'(centre) + 7'd1 <= 7'd32;
          walking_d = 1'b1;
        end
      end
    end else if (cmd == CdrAcquire && walking_q) begin
      if (code_q == target_q) begin
        walking_d  = 1'b0;
        acquired_d = 1'b1;
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      index_q       <= 7'd0;
      dwell_q       <= 4'd0;
      count_q       <= 7'd0;
      origin_q      <= 6'd0;
      best_q        <= 7'd0;
      best_start_q  <= 6'd0;
      best_length_q <= 7'd0;
      run_start_q   <= 6'd0;
      run_length_q  <= 7'd0;
      in_run_q      <= 1'b0;
      head_length_q <= 7'd0;
      head_open_q   <= 1'b0;
      walking_q     <= 1'b0;
      acquired_q    <= 1'b0;
      walk_up_q     <= 1'b0;
      target_q      <= 6'd0;
    end else begin
      index_q       <= index_d;
      dwell_q       <= dwell_d;
      count_q       <= count_d;
      origin_q      <= origin_d;
      best_q        <= best_d;
      best_start_q  <= best_start_d;
      best_length_q <= best_length_d;
      run_start_q   <= run_start_d;
      run_length_q  <= run_length_d;
      in_run_q      <= in_run_d;
      head_length_q <= head_length_d;
      head_open_q   <= head_open_d;
      walking_q     <= walking_d;
      acquired_q    <= acquired_d;
      walk_up_q     <= walk_up_d;
      target_q      <= target_d;
    end
  end

  // Mueller-Muller loop filter, proportional and integral
  logic signed [15:0] acc_q, acc_d;
  logic signed [15:0] integral_q, integral_d;
  logic signed [15:0] integral_sum;
  logic signed [15:0] acc_sum;
  logic               loop_up, loop_down;

  assign integral_sum = integral_q + (16'(vote_q) <<< (AccBits - IntShift));
  assign acc_sum      = acc_q + (16'(vote_q) <<< (AccBits - PropShift)) + integral_q;
  assign loop_up      = cmd == CdrLoop && !entered && acc_sum >= Threshold;
  assign loop_down    = cmd == CdrLoop && !entered && acc_sum <= -Threshold;

  always_comb begin
    integral_d = integral_q;
    acc_d      = acc_q;
    if (cmd != CdrLoop || entered) begin
      integral_d = 16'sd0;
      acc_d      = 16'sd0;
    end else begin
      integral_d = integral_sum > IntLimit ? IntLimit : integral_sum < -IntLimit ? -IntLimit : integral_sum;
      if (loop_up && may_step) begin
        acc_d = acc_sum - Threshold;
      end else if (loop_down && may_step) begin
        acc_d = acc_sum + Threshold;
      end else begin
        acc_d = acc_sum > AccLimit ? AccLimit : acc_sum < -AccLimit ? -AccLimit : acc_sum;
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc_q      <= 16'sd0;
      integral_q <= 16'sd0;
    end else begin
      acc_q      <= acc_d;
      integral_q <= integral_d;
    end
  end

  // step requests
  assign step_up   = (cmd == CdrAcquire && !entered && !walking_q && !acquired_q && dwell_q == 4'd0
                      && index_q != 7'd0)
                     || (cmd == CdrAcquire && walking_q && code_q != target_q && walk_up_q)
                     || loop_up;
  assign step_down = (cmd == CdrAcquire && walking_q && code_q != target_q && !walk_up_q) || loop_down;

  assign code     = code_q;
  assign pi_q     = controls_q[15:0];
  assign pi_si    = controls_q[16];
  assign pi_sq    = controls_q[17];
  assign lad_th   = threshold_q;
  assign walking  = walking_q;
  assign acquired = acquired_q;

endmodule
