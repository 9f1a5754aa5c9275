module tap_search (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic              probe_done,
  input  logic              first_above,
  input  logic              first_below,
  output logic              probe_req,
  output logic              probe_pre,
  output logic signed [4:0] post,
  output logic [2:0]        pre,
  output logic [1:0]        stage,
  output logic              done,
  output logic              post_limit,
  output logic              pre_limit
);

  typedef enum logic [2:0] {
    StIdle,
    StBisect,
    StProbe,
    StLimit,
    StCheck,
    StDone
  } search_e;

  localparam logic signed [4:0] PostLow  = -5'sd11;
  localparam logic signed [4:0] PostHigh = 5'sd6;
  localparam logic signed [4:0] PreLow   = 5'sd0;
  localparam logic signed [4:0] PreHigh  = 5'sd4;

  localparam logic [1:0] StagePost  = 2'd0;
  localparam logic [1:0] StagePre   = 2'd1;
  localparam logic [1:0] StageCheck = 2'd2;

  search_e          state_q, state_d;
  logic [1:0]       stage_q, stage_d;
  logic signed [4:0] low_q, low_d;
  logic signed [4:0] high_q, high_d;
  logic signed [4:0] trial_q, trial_d;
  logic signed [4:0] post_q, post_d;
  logic [2:0]       pre_q, pre_d;
  logic             tested_q, tested_d;
  logic             up_q, up_d;
  logic             down_q, down_d;
  logic             probe_req_q, probe_req_d;
  logic             post_limit_q, post_limit_d;
  logic             pre_limit_q, pre_limit_d;

  logic             want_up, want_down;
  logic signed [5:0] span;
  logic signed [4:0] middle, limit_high;

  // e1 = rP - kD rD+ above zero lowers the post code, e-1 = rP' - kD rD- above zero raises the pre magnitude
  assign want_up   = stage_q == StagePre ? first_above : first_below;
  assign want_down = stage_q == StagePre ? first_below : first_above;

  assign span       = 6'(low_q) + 6'(high_q);
  assign middle     = 5'(span >>> 1);
  assign limit_high = stage_q == StagePre ? PreHigh : PostHigh;

  always_comb begin
    state_d      = state_q;
    stage_d      = stage_q;
    low_d        = low_q;
    high_d       = high_q;
    trial_d      = trial_q;
    post_d       = post_q;
    pre_d        = pre_q;
    tested_d     = tested_q;
    up_d         = up_q;
    down_d       = down_q;
    probe_req_d  = 1'b0;
    post_limit_d = post_limit_q;
    pre_limit_d  = pre_limit_q;

    unique case (state_q)
      StIdle: begin
        if (start) begin
          stage_d      = StagePost;
          low_d        = PostLow;
          high_d       = PostHigh;
          post_d       = 5'sd0;
          pre_d        = 3'd0;
          tested_d     = 1'b0;
          post_limit_d = 1'b0;
          pre_limit_d  = 1'b0;
          state_d      = StBisect;
        end
      end

      StBisect: begin
        if (low_q < high_q || (low_q == limit_high && !(tested_q && trial_q == low_q))) begin
          // the top of the range needs a reading of its own, since the bisection never tries it
          trial_d     = low_q < high_q ? middle : low_q;
          probe_req_d = 1'b1;
          state_d     = StProbe;
          if (stage_q == StagePost) post_d = trial_d;
          else pre_d = 3'(trial_d);
        end else begin
          state_d = StLimit;
        end
      end

      StProbe: begin
        if (probe_done) begin
          tested_d = 1'b1;
          up_d     = want_up;
          down_d   = want_down;
          if (low_q == high_q) begin
            state_d = StLimit;
          end else begin
            if (want_up) begin
              low_d = trial_q + 5'sd1;
            end else if (want_down) begin
              high_d = trial_q;
            end else begin
              low_d  = trial_q;
              high_d = trial_q;
            end
            state_d = StBisect;
          end
        end
      end

      StLimit: begin
        if (stage_q == StagePost) begin
          post_d       = low_q;
          post_limit_d = tested_q && trial_q == low_q
                         && ((low_q == PostHigh && up_q) || (low_q == PostLow && down_q));
          stage_d      = StagePre;
          low_d        = PreLow;
          high_d       = PreHigh;
          tested_d     = 1'b0;
          state_d      = StBisect;
        end else begin
          pre_d        = 3'(low_q);
          pre_limit_d  = tested_q && trial_q == low_q
                         && ((low_q == PreHigh && up_q) || (low_q == PreLow && down_q));
          stage_d      = StageCheck;
          probe_req_d  = 1'b1;
          state_d      = StCheck;
        end
      end

      // one more reading of e1 with the pre tap in place, and at most one step
      StCheck: begin
        if (probe_done) begin
          post_limit_d = (post_q == PostHigh && want_up) || (post_q == PostLow && want_down);
          if (want_up && post_q != PostHigh) begin
            post_d = post_q + 5'sd1;
          end else if (want_down && post_q != PostLow) begin
            post_d = post_q - 5'sd1;
          end
          state_d = StDone;
        end
      end

      StDone: state_d = StDone;

      default: state_d = StIdle;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q      <= StIdle;
      stage_q      <= StagePost;
      low_q        <= 5'sd0;
      high_q       <= 5'sd0;
      trial_q      <= 5'sd0;
      post_q       <= 5'sd0;
      pre_q        <= 3'd0;
      tested_q     <= 1'b0;
      up_q         <= 1'b0;
      down_q       <= 1'b0;
      probe_req_q  <= 1'b0;
      post_limit_q <= 1'b0;
      pre_limit_q  <= 1'b0;
    end else begin
      state_q      <= state_d;
      stage_q      <= stage_d;
      low_q        <= low_d;
      high_q       <= high_d;
      trial_q      <= trial_d;
      post_q       <= post_d;
      pre_q        <= pre_d;
      tested_q     <= tested_d;
      up_q         <= up_d;
      down_q       <= down_d;
      probe_req_q  <= probe_req_d;
      post_limit_q <= post_limit_d;
      pre_limit_q  <= pre_limit_d;
    end
  end

  assign probe_req  = probe_req_q;
  assign probe_pre  = stage_q == StagePre;
  assign post       = post_q;
  assign pre        = pre_q;
  assign stage      = stage_q;
  assign done       = state_q == StDone;
  assign post_limit = post_limit_q;
  assign pre_limit  = pre_limit_q;

endmodule
