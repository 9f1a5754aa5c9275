module rx_ctrl
  import rx_ctrl_cfg_pkg::*;
(
  input  logic        ck2g,
  input  logic        rst_n,
  input  logic [7:0]  din,
  input  logic [7:0]  ein,
  input  logic        cmp,
  output logic        ck1g,
  output logic [15:0] data,
  output logic [15:0] err,
  output logic [15:0] pi_q,
  output logic        pi_si,
  output logic        pi_sq,
  output logic [5:0]  lad_rd,
  output logic [5:0]  lad_th,
  output logic        pk_en,
  output logic        pk_rst,
  output logic        pk_pol,
  output logic        pk_ref,
  output logic [1:0]  pk_rng,
  output logic        bc_valid,
  output logic [1:0]  bc_mode,
  output logic [2:0]  bc_pre,
  output logic [4:0]  bc_post,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  output logic        trained,
  output logic        locked,
  output logic        fail
);

  logic [15:0] word_data, word_err;
  logic        rst_core_n;
  logic [15:0] data_q, err_q;

  // final 1:2 and the word clock
  word_deser u_word_deser (
    .ck2g,
    .rst_n,
    .din,
    .ein,
    .ck1g,
    .rst_core_n,
    .word_data,
    .word_err
  );

  always_ff @(posedge ck1g or negedge rst_core_n) begin
    if (!rst_core_n) begin
      data_q <= 16'h0000;
      err_q  <= 16'h0000;
    end else begin
      data_q <= word_data;
      err_q  <= word_err;
    end
  end

  assign data = data_q;
  assign err  = err_q;

  // registers
  logic [15:0] timeout_scale, bias_wait;
  logic [7:0]  rp_minimum, settle, threshold_step;
  logic [5:0]  level_minimum;
  logic [3:0]  lock_length, d_plus, d_minus;
  logic [15:0] status, taps, codes, prbs_count;
  logic [15:0] rp_mv, rd_pos_mv, rd_neg_mv;
  logic [11:0] reference_codes;
  logic [35:0] baselines;

  // detector reading
  logic       reader_start, reader_polarity, reader_reference, reader_fall_through;
  logic [1:0] reader_range;
  logic       reader_done, reader_over_range;
  logic [5:0] reader_code;
  logic [1:0] reader_code_range;

  pk_reader u_pk_reader (
    .clk              (ck1g),
    .rst_n            (rst_core_n),
    .start            (reader_start),
    .polarity         (reader_polarity),
    .reference_select (reader_reference),
    .first_range      (reader_range),
    .fall_through     (reader_fall_through),
    .settle_cycles    (settle),
    .cmp,
    .done             (reader_done),
    .code             (reader_code),
    .code_range       (reader_code_range),
    .over_range       (reader_over_range),
    .pk_rst,
    .pk_pol,
    .pk_ref,
    .pk_rng,
    .lad_rd
  );

  // decode
  logic        decode_start, decode_scale_op, decode_polarity;
  logic [5:0]  decode_code, decode_base;
  logic [1:0]  decode_range;
  logic        decode_done, decode_invalid;
  logic [15:0] decode_value;

  pk_decode u_pk_decode (
    .clk        (ck1g),
    .rst_n      (rst_core_n),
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

  // tap search
  logic              search_start, search_probe_req, search_probe_pre, search_done;
  logic [1:0]        search_stage;
  logic signed [4:0] search_post;
  logic [2:0]        search_pre;
  logic              probe_done, first_above, first_below;
  logic              post_limit, pre_limit;

  tap_search u_tap_search (
    .clk         (ck1g),
    .rst_n       (rst_core_n),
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

  // clock recovery
  logic [1:0] cdr_cmd;
  logic       cdr_walking, cdr_acquired;
  logic [5:0] pi_code;

  cdr u_cdr (
    .clk            (ck1g),
    .rst_n          (rst_core_n),
    .cmd            (cdr_cmd),
    .rp_mv,
    .threshold_step,
    .data           (data_q),
    .err            (err_q),
    .code           (pi_code),
    .pi_q,
    .pi_si,
    .pi_sq,
    .lad_th,
    .walking        (cdr_walking),
    .acquired       (cdr_acquired)
  );

  // prbs7
  logic word_error, prbs_enable, prbs_clear;

  prbs7_check u_prbs7_check (
    .clk          (ck1g),
    .rst_n        (rst_core_n),
    .data         (data_q),
    .count_enable (prbs_enable),
    .clear        (prbs_clear),
    .word_error,
    .error_count  (prbs_count)
  );

  // sequencer
  logic [2:0] cause;
  logic [3:0] state;
  logic       over_range_seen, reference_refused;

  train_seq u_train_seq (
    .clk                 (ck1g),
    .rst_n               (rst_core_n),
    .bias_wait,
    .timeout_scale,
    .rp_minimum,
    .level_minimum,
    .threshold_code      (lad_th),
    .lock_length,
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
    .cdr_walking,
    .cdr_acquired,
    .word_error,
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

  // register fields
  assign status = {2'd0, reference_refused, state, over_range_seen, pre_limit, post_limit, cause, fail, locked, trained};
  assign taps   = {5'd0, search_pre, 3'd0, search_post};
  assign codes  = {2'd0, lad_th, 2'd0, pi_code};

  rx_regs u_rx_regs (
    .clk             (ck1g),
    .rst_n           (rst_core_n),
    .reg_addr,
    .reg_wdata,
    .reg_we,
    .reg_rdata,
    .status,
    .taps,
    .codes,
    .rp              (rp_mv),
    .rd_pos          (rd_pos_mv),
    .rd_neg          (rd_neg_mv),
    .reference_codes ({2'd0, reference_codes[11:6], 2'd0, reference_codes[5:0]}),
    .base0           ({2'd0, baselines[11:6], 2'd0, baselines[5:0]}),
    .base1           ({2'd0, baselines[23:18], 2'd0, baselines[17:12]}),
    .base2           ({2'd0, baselines[35:30], 2'd0, baselines[29:24]}),
    .prbs_count,
    .rp_minimum,
    .level_minimum,
    .settle,
    .d_plus,
    .d_minus,
    .timeout_scale,
    .bias_wait,
    .threshold_step,
    .lock_length
  );

endmodule
