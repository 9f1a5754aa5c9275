module tb_pair_search;

  import rx_ctrl_cfg_pkg::*;

  localparam int unsigned ReadCycles = 20;
  localparam int unsigned CycleLimit = 200000;

  logic clk = 1'b0;
  logic rst_n = 1'b0;

  always #500 clk = ~clk;

  // sequencer
  logic              reader_start, reader_polarity, reader_reference, reader_fall_through, reference_refused;
  logic [1:0]        reader_range;
  logic              reader_done = 1'b0;
  logic [5:0]        reader_code = 6'd0;
  logic [1:0]        reader_code_range = 2'd0;
  logic              reader_over_range = 1'b0;
  logic              decode_start, decode_scale_op, decode_polarity, decode_done, decode_invalid;
  logic [5:0]        decode_code, decode_base;
  logic [1:0]        decode_range;
  logic [15:0]       decode_value;
  logic              search_start, search_probe_req, search_probe_pre, search_done;
  logic [1:0]        search_stage;
  logic signed [4:0] search_post;
  logic [2:0]        search_pre;
  logic              probe_done, first_above, first_below, post_limit, pre_limit;
  logic [1:0]        cdr_cmd;
  logic              prbs_enable, prbs_clear, pk_en, bc_valid;
  logic [1:0]        bc_mode;
  logic [2:0]        bc_pre, cause;
  logic [4:0]        bc_post;
  logic              trained, locked, fail, over_range_seen;
  logic [3:0]        state;
  logic [15:0]       rp_mv, rd_pos_mv, rd_neg_mv;
  logic [11:0]       reference_codes;
  logic [35:0]       baselines;
  logic [3:0]        d_plus, d_minus;

  train_seq u_train_seq (
    .clk,
    .rst_n,
    .bias_wait      (16'd4),
    .timeout_scale  (16'hFFFF),
    .rp_minimum       (8'd0),
    .level_minimum  (6'd0),
    .threshold_code (6'd0),
    .lock_length    (4'd10),
    .d_plus,
    .d_minus,
    .reader_start,
    .reader_polarity,
    .reader_reference,
    .reader_range,
    .reader_fall_through,
    .reader_done,
    .reader_code,
    .reader_code_range,
    .reader_over_range,
    .decode_start,
    .decode_scale_op,
    .decode_code,
    .decode_base,
    .decode_range,
    .decode_polarity,
    .decode_done,
    .decode_invalid,
    .decode_value,
    .search_start,
    .search_probe_req,
    .search_probe_pre,
    .search_stage,
    .search_done,
    .search_post,
    .search_pre,
    .probe_done,
    .first_above,
    .first_below,
    .cdr_cmd,
    .cdr_walking    (1'b0),
    .cdr_acquired   (1'b0),
    .word_error     (1'b0),
    .prbs_enable,
    .prbs_clear,
    .pk_en,
    .bc_valid,
    .bc_mode,
    .bc_pre,
    .bc_post,
    .trained,
    .locked,
    .fail,
    .cause,
    .state,
    .over_range_seen,
    .reference_refused,
    .rp_mv,
    .rd_pos_mv,
    .rd_neg_mv,
    .reference_codes,
    .baselines
  );

  pk_decode u_pk_decode (
    .clk,
    .rst_n,
    .start      (decode_start),
    .scale_op   (decode_scale_op),
    .code       (decode_code),
    .base_code  (decode_base),
    .code_range (decode_range),
    .polarity   (decode_polarity),
    .done       (decode_done),
    .invalid    (decode_invalid),
    .value      (decode_value)
  );

  tap_search u_tap_search (
    .clk,
    .rst_n,
    .start       (search_start),
    .probe_done,
    .first_above,
    .first_below,
    .probe_req   (search_probe_req),
    .probe_pre   (search_probe_pre),
    .post        (search_post),
    .pre         (search_pre),
    .stage       (search_stage),
    .done        (search_done),
    .post_limit,
    .pre_limit
  );

  // scripted detector: every pilot reads one fixed code, at its own range or the requested one if higher
  integer p_code, p_range, d_code, d_range, plus, minus, base_code, reference_code;
  integer pattern, code, code_range, cycles, probes;

  always @(posedge clk) if (bc_valid) pattern <= bc_mode;

  initial begin
    if (!$value$plusargs("p_code=%d", p_code)) $fatal(1, "FATAL no +p_code");
    if (!$value$plusargs("d_code=%d", d_code)) $fatal(1, "FATAL no +d_code");
    if (!$value$plusargs("d_plus=%d", plus)) $fatal(1, "FATAL no +d_plus");
    if (!$value$plusargs("d_minus=%d", minus)) $fatal(1, "FATAL no +d_minus");
    if (!$value$plusargs("p_range=%d", p_range)) p_range = 0;
    if (!$value$plusargs("d_range=%d", d_range)) d_range = 0;
    if (!$value$plusargs("base=%d", base_code)) base_code = 9;
    if (!$value$plusargs("reference=%d", reference_code)) reference_code = 32;
    d_plus = 4'(plus);
    d_minus = 4'(minus);
    pattern = BcIdle;
    probes = 0;
    repeat (3) @(posedge clk);
    rst_n = 1'b1;

    // the clock recovery is tied off, so the run ends once the rP check passes and PRBS7 is requested
    for (cycles = 0; cycles < CycleLimit && state != StPrbs && !fail; cycles = cycles + 1) begin
      @(negedge clk);
      reader_done = 1'b0;
      if (probe_done) begin
        probes = probes + 1;
        $display("probe = %0d,%0d,%0d,%0d,%0d", search_probe_pre, search_post, search_pre, first_above, first_below);
      end
      if (reader_start) begin
        code_range = reader_range;
        if (reader_reference) code = reference_code;
        else if (pattern == BcPilotP) begin
          code = p_code;
          if (p_range > code_range) code_range = p_range;
        end else if (pattern == BcPilotD) begin
          code = d_code;
          if (d_range > code_range) code_range = d_range;
        end else code = base_code;
        repeat (ReadCycles) @(negedge clk);
        reader_code = 6'(code);
        reader_code_range = 2'(code_range);
        reader_over_range = code == 63 && code_range == 2;
        reader_done = 1'b1;
      end
    end
    if (state != StPrbs) $fatal(1, "FATAL the search did not end within %0d cycles, fail = %0d", CycleLimit, fail);

    $display("post = %0d", search_post);
    $display("pre = %0d", search_pre);
    $display("post_limit = %0d", post_limit);
    $display("pre_limit = %0d", pre_limit);
    $display("probes = %0d", probes);
    $display("rp_mv = %0d", rp_mv);
    $display("rd_pos_mv = %0d", rd_pos_mv);
    $display("rd_neg_mv = %0d", rd_neg_mv);
    $display("reference_refused = %0d", reference_refused);
    $finish;
  end

endmodule
