module train_seq
  import rx_ctrl_cfg_pkg::*;
(
  input  logic              clk,
  input  logic              rst_n,

  input  logic [15:0]       bias_wait,
  input  logic [15:0]       timeout_scale,
  input  logic [7:0]        rp_minimum,
  input  logic [5:0]        level_minimum,
  input  logic [5:0]        threshold_code,
  input  logic [3:0]        lock_length,
  input  logic [3:0]        d_plus,
  input  logic [3:0]        d_minus,

  output logic              reader_start,
  output logic              reader_polarity,
  output logic              reader_reference,
  output logic [1:0]        reader_range,
  output logic              reader_fall_through,
  input  logic              reader_done,
  input  logic [5:0]        reader_code,
  input  logic [1:0]        reader_code_range,
  input  logic              reader_over_range,

  output logic              decode_start,
  output logic              decode_scale_op,
  output logic [5:0]        decode_code,
  output logic [5:0]        decode_base,
  output logic [1:0]        decode_range,
  output logic              decode_polarity,
  input  logic              decode_done,
  input  logic              decode_invalid,
  input  logic [15:0]       decode_value,

  output logic              search_start,
  input  logic              search_probe_req,
  input  logic              search_probe_pre,
  input  logic [1:0]        search_stage,
  input  logic              search_done,
  input  logic signed [4:0] search_post,
  input  logic [2:0]        search_pre,
  output logic              probe_done,
  output logic              first_above,
  output logic              first_below,

  output logic [1:0]        cdr_cmd,
  input  logic              cdr_walking,
  input  logic              cdr_acquired,

  input  logic              word_error,
  output logic              prbs_enable,
  output logic              prbs_clear,

  output logic              pk_en,
  output logic              bc_valid,
  output logic [1:0]        bc_mode,
  output logic [2:0]        bc_pre,
  output logic [4:0]        bc_post,

  output logic              trained,
  output logic              locked,
  output logic              fail,
  output logic [2:0]        cause,
  output logic [3:0]        state,
  output logic              over_range_seen,
  output logic              reference_refused,
  output logic [15:0]       rp_mv,
  output logic [15:0]       rd_pos_mv,
  output logic [15:0]       rd_neg_mv,
  output logic [11:0]       reference_codes,
  output logic [35:0]       baselines
);

  typedef enum logic [3:0] {
    SqBias,
    SqWait,
    SqBaseRead,
    SqRefRead,
    SqRefScale,
    SqSearch,
    SqPairRead,
    SqPairDecode,
    SqRpRead,
    SqDecode,
    SqLevel,
    SqScan,
    SqSettle,
    SqLockCheck,
    SqHalt
  } step_e;

  step_e           step_q, step_d;
  step_e           after_q, after_d;
  logic [3:0]      state_q, state_d;
  logic [3:0]      after_state_q, after_state_d;
  logic [16:0]     count_q, count_d;
  logic [2:0]      index_q, index_d;
  logic            busy_q, busy_d;

  logic            bc_valid_q, bc_valid_d;
  logic [1:0]      bc_mode_q, bc_mode_d;
  logic [2:0]      bc_pre_q, bc_pre_d;
  logic [4:0]      bc_post_q, bc_post_d;
  logic            pk_en_q, pk_en_d;

  logic            reader_start_q, reader_start_d;
  logic            reader_polarity_q, reader_polarity_d;
  logic            reader_reference_q, reader_reference_d;
  logic [1:0]      reader_range_q, reader_range_d;
  logic            reader_fall_through_q, reader_fall_through_d;

  logic            decode_start_q, decode_start_d;
  logic            decode_scale_op_q, decode_scale_op_d;
  logic [5:0]      decode_code_q, decode_code_d;
  logic [5:0]      decode_base_q, decode_base_d;
  logic [1:0]      decode_range_q, decode_range_d;
  logic            decode_polarity_q, decode_polarity_d;

  logic            search_start_q, search_start_d;
  logic            probe_done_q, probe_done_d;
  logic            first_above_q, first_above_d;
  logic            first_below_q, first_below_d;
  logic            probe_pre_q, probe_pre_d;

  // pilot P reading (a) and pilot D reading (b) of one error
  logic            second_q, second_d;
  logic            have_b_q, have_b_d;
  logic [5:0]      a_code_q, a_code_d;
  logic [1:0]      a_range_q, a_range_d;
  logic [5:0]      b_code_q, b_code_d;
  logic [1:0]      b_range_q, b_range_d;
  logic [1:0]      a_range_now, b_range_now;
  logic [15:0]     a_mv_q, a_mv_d;
  logic [3:0]      d_correction;
  logic [21:0]     d_product;
  logic [16:0]     d_scaled;
  logic [15:0]     d_corrected;

  logic [5:0][5:0] base_q, base_d;
  logic [1:0][5:0] reference_q, reference_d;
  logic [5:0]      rp_code_q, rp_code_d;
  logic [1:0]      rp_range_q, rp_range_d;
  logic [15:0]     rp_mv_q, rp_mv_d;
  logic [15:0]     rd_pos_mv_q, rd_pos_mv_d;
  logic [15:0]     rd_neg_mv_q, rd_neg_mv_d;

  logic [1:0]      cdr_cmd_q, cdr_cmd_d;
  logic            prbs_enable_q, prbs_enable_d;
  logic            prbs_clear_q, prbs_clear_d;
  logic            trained_q, trained_d;
  logic            locked_q, locked_d;
  logic            fail_q, fail_d;
  logic [2:0]      cause_q, cause_d;
  logic            over_range_q, over_range_d;
  logic            refused_q, refused_d;

  logic [15:0]     prescale_q;
  logic [9:0]      ticks_q;
  logic            timed_out;
  logic [16:0]     lock_words;

  logic [3:0]      search_state;

  always_comb begin
    unique case (search_stage)
      2'd0:    search_state = StPost;
      2'd1:    search_state = StPre;
      default: search_state = StPostCheck;
    endcase
  end

  assign a_range_now = second_q ? a_range_q : reader_code_range;
  assign b_range_now = second_q ? reader_code_range : b_range_q;
  assign lock_words  = 17'd1 << lock_length;

  // pilot D decoded as pilot P and scaled by 1 + n/32 of its polarity, except over range, which must stay above any in-range value
  assign d_correction = probe_pre_q ? d_minus : d_plus;
  assign d_product   = {1'b0, decode_value, 5'd0} + {2'b00, 20'(decode_value) * 20'(d_correction)};
  assign d_scaled    = 17'((d_product + 22'd16) >> 5);
  assign d_corrected = decode_value == 16'hFFFF ? 16'hFFFF
                     : d_scaled > 17'h0FFFE ? 16'hFFFE : d_scaled[15:0];

  always_comb begin
    step_d                = step_q;
    after_d               = after_q;
    state_d               = state_q;
    after_state_d         = after_state_q;
    count_d               = count_q;
    index_d               = index_q;
    busy_d                = busy_q;
    bc_valid_d            = 1'b0;
    bc_mode_d             = bc_mode_q;
    bc_pre_d              = bc_pre_q;
    bc_post_d             = bc_post_q;
    pk_en_d               = pk_en_q;
    reader_start_d        = 1'b0;
    reader_polarity_d     = reader_polarity_q;
    reader_reference_d    = reader_reference_q;
    reader_range_d        = reader_range_q;
    reader_fall_through_d = reader_fall_through_q;
    decode_start_d        = 1'b0;
    decode_scale_op_d     = decode_scale_op_q;
    decode_code_d         = decode_code_q;
    decode_base_d         = decode_base_q;
    decode_range_d        = decode_range_q;
    decode_polarity_d     = decode_polarity_q;
    search_start_d        = 1'b0;
    probe_done_d          = 1'b0;
    first_above_d         = first_above_q;
    first_below_d         = first_below_q;
    probe_pre_d           = probe_pre_q;
    second_d              = second_q;
    have_b_d              = have_b_q;
    a_code_d              = a_code_q;
    a_range_d             = a_range_q;
    b_code_d              = b_code_q;
    b_range_d             = b_range_q;
    a_mv_d                = a_mv_q;
    base_d                = base_q;
    reference_d           = reference_q;
    rp_code_d             = rp_code_q;
    rp_range_d            = rp_range_q;
    rp_mv_d               = rp_mv_q;
    rd_pos_mv_d           = rd_pos_mv_q;
    rd_neg_mv_d           = rd_neg_mv_q;
    cdr_cmd_d             = cdr_cmd_q;
    prbs_enable_d         = prbs_enable_q;
    prbs_clear_d          = 1'b0;
    trained_d             = trained_q;
    locked_d              = locked_q;
    fail_d                = fail_q;
    cause_d               = cause_q;
    over_range_d          = over_range_q;
    refused_d             = refused_q;

    unique case (step_q)
      SqBias: begin
        count_d = count_q + 17'd1;
        if (count_q >= {1'b0, bias_wait}) begin
          pk_en_d       = 1'b1;
          bc_valid_d    = 1'b1;
          bc_mode_d     = BcIdle;
          bc_pre_d      = 3'd0;
          bc_post_d     = 5'd0;
          count_d       = 17'd0;
          index_d       = 3'd0;
          state_d       = StIdle;
          after_d       = SqBaseRead;
          after_state_d = StBaseline;
          step_d        = SqWait;
        end
      end

      // the request reaches the detector 100 ns after its strobe
      SqWait: begin
        count_d = count_q + 17'd1;
        if (count_q == 17'(BcWait - 1)) begin
          count_d = 17'd0;
          busy_d  = 1'b0;
          state_d = after_state_q;
          step_d  = after_q;
        end
      end

      // six baselines on the idle line, index = 2 * range + polarity
      SqBaseRead: begin
        if (!busy_q) begin
          busy_d                = 1'b1;
          reader_start_d        = 1'b1;
          reader_polarity_d     = index_q[0];
          reader_reference_d    = 1'b0;
          reader_range_d        = index_q[2:1];
          reader_fall_through_d = 1'b0;
        end else if (reader_done) begin
          busy_d             = 1'b0;
          base_d[index_q]    = reader_code;
          index_d            = index_q + 3'd1;
          if (reader_code == 6'd0) begin
            fail_d  = 1'b1;
            cause_d = CauseBaselineLow;
            step_d  = SqHalt;
          end else if (reader_code == 6'd63) begin
            fail_d  = 1'b1;
            cause_d = CauseBaselineHigh;
            step_d  = SqHalt;
          end else if (index_q == 3'd5) begin
            index_d = 3'd0;
            state_d = StReference;
            step_d  = SqRefRead;
          end
        end
      end

      SqRefRead: begin
        if (!busy_q) begin
          busy_d                = 1'b1;
          reader_start_d        = 1'b1;
          reader_polarity_d     = index_q[0];
          reader_reference_d    = 1'b1;
          reader_range_d        = rx_ctrl_pkg::ReferenceRange;
          reader_fall_through_d = 1'b0;
        end else if (reader_done) begin
          busy_d                   = 1'b0;
          reference_d[index_q[0]]  = reader_code;
          decode_code_d            = reader_code;
          decode_base_d            = base_q[{rx_ctrl_pkg::ReferenceRange, index_q[0]}];
          decode_range_d           = rx_ctrl_pkg::ReferenceRange;
          decode_polarity_d        = index_q[0];
          decode_scale_op_d        = 1'b1;
          decode_start_d           = 1'b1;
          step_d                   = SqRefScale;
        end
      end

      // a refused reference leaves its polarity on the bare tt law, and training goes on
      SqRefScale: begin
        if (decode_done) begin
          refused_d = refused_q | decode_invalid;
          if (index_q[0]) begin
            search_start_d = 1'b1;
            state_d        = StPost;
            step_d         = SqSearch;
          end else begin
            index_d = 3'd1;
            step_d  = SqRefRead;
          end
        end
      end

      SqSearch: begin
        state_d = search_state;
        if (search_done) begin
          bc_valid_d    = 1'b1;
          bc_mode_d     = BcPilotP;
          bc_pre_d      = search_pre;
          bc_post_d     = search_post;
          state_d       = StRpCheck;
          after_d       = SqRpRead;
          after_state_d = StRpCheck;
          step_d        = SqWait;
        end else if (search_probe_req) begin
          probe_pre_d    = search_probe_pre;
          second_d       = 1'b0;
          have_b_d       = 1'b0;
          reader_range_d = 2'd0;
          bc_valid_d     = 1'b1;
          bc_mode_d      = BcPilotP;
          bc_pre_d       = search_pre;
          bc_post_d      = search_post;
          after_d        = SqPairRead;
          after_state_d  = search_state;
          step_d         = SqWait;
        end
      end

      // pilot P then pilot D in the polarity of the error, both in one range
      SqPairRead: begin
        if (!busy_q) begin
          busy_d                = 1'b1;
          reader_start_d        = 1'b1;
          reader_polarity_d     = probe_pre_q;
          reader_reference_d    = 1'b0;
          reader_fall_through_d = 1'b1;
        end else if (reader_done) begin
          busy_d       = 1'b0;
          over_range_d = over_range_q | reader_over_range;
          if (second_q) begin
            b_code_d  = reader_code;
            b_range_d = reader_code_range;
            have_b_d  = 1'b1;
          end else begin
            a_code_d  = reader_code;
            a_range_d = reader_code_range;
          end
          bc_pre_d      = search_pre;
          bc_post_d     = search_post;
          after_d       = SqPairRead;
          after_state_d = state_q;
          if (!have_b_q && !second_q) begin
            second_d       = 1'b1;
            reader_range_d = reader_code_range;
            bc_valid_d     = 1'b1;
            bc_mode_d      = BcPilotD;
            step_d         = SqWait;
          end else if (a_range_now < b_range_now) begin
            // the reading in the higher-gain range is taken again in the other's range
            second_d       = 1'b0;
            reader_range_d = b_range_now;
            bc_valid_d     = 1'b1;
            bc_mode_d      = BcPilotP;
            step_d         = SqWait;
          end else if (b_range_now < a_range_now) begin
            second_d       = 1'b1;
            reader_range_d = a_range_now;
            bc_valid_d     = 1'b1;
            bc_mode_d      = BcPilotD;
            step_d         = SqWait;
          end else begin
            index_d = 3'd0;
            step_d  = SqPairDecode;
          end
        end
      end

      // both readings through pilot P's law of their range and polarity, so only pilot D needs the factor
      SqPairDecode: begin
        if (index_q == 3'd2) begin
          first_above_d = a_mv_q > (probe_pre_q ? rd_neg_mv_q : rd_pos_mv_q);
          first_below_d = a_mv_q < (probe_pre_q ? rd_neg_mv_q : rd_pos_mv_q);
          probe_done_d  = 1'b1;
          step_d        = SqSearch;
        end else if (!busy_q) begin
          busy_d            = 1'b1;
          decode_start_d    = 1'b1;
          decode_scale_op_d = 1'b0;
          decode_code_d     = index_q[0] ? b_code_q : a_code_q;
          decode_base_d     = base_q[{b_range_q, probe_pre_q}];
          decode_range_d    = b_range_q;
          decode_polarity_d = probe_pre_q;
        end else if (decode_done) begin
          busy_d = 1'b0;
          if (!index_q[0]) begin
            a_mv_d  = decode_value;
            index_d = 3'd1;
          end else begin
            // the comparison waits a cycle to keep the multiplier and the comparator on separate paths
            if (probe_pre_q) rd_neg_mv_d = d_corrected;
            else rd_pos_mv_d = d_corrected;
            index_d = 3'd2;
          end
        end
      end

      SqRpRead: begin
        if (!busy_q) begin
          busy_d                = 1'b1;
          reader_start_d        = 1'b1;
          reader_polarity_d     = 1'b0;
          reader_reference_d    = 1'b0;
          reader_range_d        = 2'd0;
          reader_fall_through_d = 1'b1;
        end else if (reader_done) begin
          busy_d       = 1'b0;
          pk_en_d      = 1'b0;
          over_range_d = over_range_q | reader_over_range;
          rp_code_d    = reader_code;
          rp_range_d   = reader_code_range;
          step_d       = SqDecode;
        end
      end

      SqDecode: begin
        if (!busy_q) begin
          busy_d            = 1'b1;
          decode_start_d    = 1'b1;
          decode_scale_op_d = 1'b0;
          decode_code_d     = rp_code_q;
          decode_base_d     = base_q[{rp_range_q, 1'b0}];
          decode_range_d    = rp_range_q;
          decode_polarity_d = 1'b0;
        end else if (decode_done) begin
          busy_d  = 1'b0;
          rp_mv_d = decode_value;
          if (decode_value < {5'd0, rp_minimum, 3'd0}) begin
            fail_d  = 1'b1;
            cause_d = CauseRpLow;
            step_d  = SqHalt;
          end else begin
            bc_valid_d    = 1'b1;
            bc_mode_d     = BcPrbs;
            bc_pre_d      = search_pre;
            bc_post_d     = search_post;
            state_d       = StPrbs;
            after_d       = SqLevel;
            after_state_d = StLevel;
            step_d        = SqWait;
          end
        end
      end

      SqLevel: begin
        cdr_cmd_d = CdrLevel;
        count_d   = count_q + 17'd1;
        if (count_q == 17'(LevelCycles - 1)) begin
          count_d   = 17'd0;
          cdr_cmd_d = CdrAcquire;
          state_d   = StScan;
          step_d    = SqScan;
        end
      end

      SqScan: begin
        if (cdr_walking) state_d = StWalk;
        if (cdr_acquired) begin
          cdr_cmd_d = CdrLoop;
          state_d   = StSettle;
          step_d    = SqSettle;
        end
      end

      // dLev at the found phase decides a weak channel, since the detector's law does not enter it
      SqSettle: begin
        count_d = count_q + 17'd1;
        if (count_q == 17'(LoopSettle - 1)) begin
          count_d = 17'd0;
          if (threshold_code < level_minimum) begin
            fail_d  = 1'b1;
            cause_d = CauseLevelLow;
            step_d  = SqHalt;
          end else begin
            trained_d     = 1'b1;
            prbs_enable_d = 1'b1;
            prbs_clear_d  = 1'b1;
            state_d       = StLockCheck;
            step_d        = SqLockCheck;
          end
        end
      end

      // a run of error-free words, started again on every error
      SqLockCheck: begin
        count_d = word_error ? 17'd0 : count_q + 17'd1;
        if (!word_error && count_q + 17'd1 >= lock_words) begin
          locked_d     = 1'b1;
          prbs_clear_d = 1'b1;
          state_d      = StLocked;
          step_d       = SqHalt;
        end
      end

      SqHalt: step_d = SqHalt;

      default: step_d = SqHalt;
    endcase

    if (timed_out && !fail_q && !locked_q) begin
      fail_d  = 1'b1;
      cause_d = CauseTimeout;
      step_d  = SqHalt;
      state_d = state_q;
    end
    if (fail_d) begin
      pk_en_d   = 1'b0;
      cdr_cmd_d = CdrHold;
    end
  end

  // time-out of the current state
  assign timed_out = ticks_q >= timeout_ticks(state_q);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      prescale_q <= 16'd0;
      ticks_q    <= 10'd0;
    end else if (state_d != state_q) begin
      prescale_q <= 16'd0;
      ticks_q    <= 10'd0;
    end else if (prescale_q + 16'd1 >= timeout_scale) begin
      prescale_q <= 16'd0;
      if (ticks_q != 10'h3FF) ticks_q <= ticks_q + 10'd1;
    end else begin
      prescale_q <= prescale_q + 16'd1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step_q                <= SqBias;
      after_q               <= SqBias;
      state_q               <= StBias;
      after_state_q         <= StBias;
      count_q               <= 17'd0;
      index_q               <= 3'd0;
      busy_q                <= 1'b0;
      bc_valid_q            <= 1'b0;
      bc_mode_q             <= BcIdle;
      bc_pre_q              <= 3'd0;
      bc_post_q             <= 5'd0;
      pk_en_q               <= 1'b0;
      reader_start_q        <= 1'b0;
      reader_polarity_q     <= 1'b0;
      reader_reference_q    <= 1'b0;
      reader_range_q        <= 2'd0;
      reader_fall_through_q <= 1'b0;
      decode_start_q        <= 1'b0;
      decode_scale_op_q     <= 1'b0;
      decode_code_q         <= 6'd0;
      decode_base_q         <= 6'd0;
      decode_range_q        <= 2'd0;
      decode_polarity_q     <= 1'b0;
      search_start_q        <= 1'b0;
      probe_done_q          <= 1'b0;
      first_above_q         <= 1'b0;
      first_below_q         <= 1'b0;
      probe_pre_q           <= 1'b0;
      second_q              <= 1'b0;
      have_b_q              <= 1'b0;
      a_code_q              <= 6'd0;
      a_range_q             <= 2'd0;
      b_code_q              <= 6'd0;
      b_range_q             <= 2'd0;
      a_mv_q                <= 16'd0;
      base_q                <= '0;
      reference_q           <= '0;
      rp_code_q             <= 6'd0;
      rp_range_q            <= 2'd0;
      rp_mv_q               <= 16'd0;
      rd_pos_mv_q           <= 16'd0;
      rd_neg_mv_q           <= 16'd0;
      cdr_cmd_q             <= CdrHold;
      prbs_enable_q         <= 1'b0;
      prbs_clear_q          <= 1'b0;
      trained_q             <= 1'b0;
      locked_q              <= 1'b0;
      fail_q                <= 1'b0;
      cause_q               <= CauseNone;
      over_range_q          <= 1'b0;
      refused_q             <= 1'b0;
    end else begin
      step_q                <= step_d;
      after_q               <= after_d;
      state_q               <= state_d;
      after_state_q         <= after_state_d;
      count_q               <= count_d;
      index_q               <= index_d;
      busy_q                <= busy_d;
      bc_valid_q            <= bc_valid_d;
      bc_mode_q             <= bc_mode_d;
      bc_pre_q              <= bc_pre_d;
      bc_post_q             <= bc_post_d;
      pk_en_q               <= pk_en_d;
      reader_start_q        <= reader_start_d;
      reader_polarity_q     <= reader_polarity_d;
      reader_reference_q    <= reader_reference_d;
      reader_range_q        <= reader_range_d;
      reader_fall_through_q <= reader_fall_through_d;
      decode_start_q        <= decode_start_d;
      decode_scale_op_q     <= decode_scale_op_d;
      decode_code_q         <= decode_code_d;
      decode_base_q         <= decode_base_d;
      decode_range_q        <= decode_range_d;
      decode_polarity_q     <= decode_polarity_d;
      search_start_q        <= search_start_d;
      probe_done_q          <= probe_done_d;
      first_above_q         <= first_above_d;
      first_below_q         <= first_below_d;
      probe_pre_q           <= probe_pre_d;
      second_q              <= second_d;
      have_b_q              <= have_b_d;
      a_code_q              <= a_code_d;
      a_range_q             <= a_range_d;
      b_code_q              <= b_code_d;
      b_range_q             <= b_range_d;
      a_mv_q                <= a_mv_d;
      base_q                <= base_d;
      reference_q           <= reference_d;
      rp_code_q             <= rp_code_d;
      rp_range_q            <= rp_range_d;
      rp_mv_q               <= rp_mv_d;
      rd_pos_mv_q           <= rd_pos_mv_d;
      rd_neg_mv_q           <= rd_neg_mv_d;
      cdr_cmd_q             <= cdr_cmd_d;
      prbs_enable_q         <= prbs_enable_d;
      prbs_clear_q          <= prbs_clear_d;
      trained_q             <= trained_d;
      locked_q              <= locked_d;
      fail_q                <= fail_d;
      cause_q               <= cause_d;
      over_range_q          <= over_range_d;
      refused_q             <= refused_d;
    end
  end

  assign reader_start        = reader_start_q;
  assign reader_polarity     = reader_polarity_q;
  assign reader_reference    = reader_reference_q;
  assign reader_range        = reader_range_q;
  assign reader_fall_through = reader_fall_through_q;
  assign decode_start        = decode_start_q;
  assign decode_scale_op     = decode_scale_op_q;
  assign decode_code         = decode_code_q;
  assign decode_base         = decode_base_q;
  assign decode_range        = decode_range_q;
  assign decode_polarity     = decode_polarity_q;
  assign search_start        = search_start_q;
  assign probe_done          = probe_done_q;
  assign first_above         = first_above_q;
  assign first_below         = first_below_q;
  assign cdr_cmd             = cdr_cmd_q;
  assign prbs_enable         = prbs_enable_q;
  assign prbs_clear          = prbs_clear_q;
  assign pk_en               = pk_en_q;
  assign bc_valid            = bc_valid_q;
  assign bc_mode             = bc_mode_q;
  assign bc_pre              = bc_pre_q;
  assign bc_post             = bc_post_q;
  assign trained             = trained_q;
  assign locked              = locked_q;
  assign fail                = fail_q;
  assign cause               = cause_q;
  assign state               = state_q;
  assign over_range_seen     = over_range_q;
  assign reference_refused   = refused_q;
  assign rp_mv               = rp_mv_q;
  assign rd_pos_mv           = rd_pos_mv_q;
  assign rd_neg_mv           = rd_neg_mv_q;
  assign reference_codes     = reference_q;
  assign baselines           = base_q;

endmodule
