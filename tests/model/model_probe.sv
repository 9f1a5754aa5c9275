`timescale 1ps / 1fs

module model_probe;

  logic        rst_n = 1'b0;
  logic        ck2g, ck1g = 1'b0, cmp;
  logic [7:0]  din, ein, expected, known;
  int          slip_steps;
  logic [5:0]  code = 6'd0;
  logic [15:0] pi_q;
  logic        pi_si, pi_sq;
  logic [5:0]  lad_rd = 6'd0, lad_th = 6'd0;
  logic        pk_en = 1'b1, pk_rst = 1'b1, pk_pol = 1'b0, pk_ref = 1'b0;
  logic [1:0]  pk_rng = 2'd0;
  logic        bc_valid = 1'b0;
  logic [1:0]  bc_mode = 2'd0;
  logic [2:0]  bc_pre = 3'd0;
  logic [4:0]  bc_post = 5'd0;

  rx_model model (
    .rst_n, .ck2g, .din, .ein, .cmp, .ck1g, .pi_q, .pi_si, .pi_sq, .lad_rd, .lad_th,
    .pk_en, .pk_rst, .pk_pol, .pk_ref, .pk_rng, .bc_valid, .bc_mode, .bc_pre, .bc_post,
    .expected, .known, .slip_steps
  );

  always @(posedge ck2g) ck1g <= ~ck1g;

  // picode: units on Q rise in quadrants 0 and 2 and fall in 1 and 3
  always_comb begin
    int units;
    units = code[4] ? 16 - int'(code[3:0]) : int'(code[3:0]);
    for (int unit = 0; unit < 16; unit++) pi_q[unit] = unit < units;
    pi_si = code[5] ^ code[4];
    pi_sq = code[5];
  end

  task automatic request(int mode, int pre, int post);
    @(posedge ck1g);
    bc_valid <= 1'b1;
    bc_mode <= 2'(mode);
    bc_pre <= 3'(pre);
    bc_post <= 5'(post);
    @(posedge ck1g);
    bc_valid <= 1'b0;
    repeat (120) @(posedge ck1g);
  endtask

  task automatic read(int polarity, int reference, int range_, output int result);
    int trial;
    @(posedge ck1g);
    pk_pol <= 1'(polarity);
    pk_ref <= 1'(reference);
    pk_rng <= 2'(range_);
    pk_rst <= 1'b1;
    repeat (4) @(posedge ck1g);
    pk_rst <= 1'b0;
    repeat (150) @(posedge ck1g);
    result = 0;
    for (int position = 5; position >= 0; position--) begin
      trial = result | (1 << position);
      lad_rd <= 6'(trial);
      repeat (2) @(posedge ck1g);
      if (cmp) result = trial;
    end
  endtask

  string probe;
  int    words, skip, errors, slips, bits, ones, error_ones, value, pre, post;
  real   height, width;

  initial begin
    if (!$value$plusargs("probe=%s", probe)) $fatal(1, "no +probe given");
    if (!$value$plusargs("code=%d", value)) value = 0;
    code = 6'(value);
    if (!$value$plusargs("pre=%d", pre)) pre = 0;
    if (!$value$plusargs("post=%d", post)) post = 0;
    if (!$value$plusargs("threshold=%d", value)) value = 0;
    lad_th = 6'(value);
    #10000;
    rst_n = 1'b1;

    if (probe == "detector") begin
      request(1, pre, post);
      read(0, 0, 0, value);
      $display("pilot_p_0 = %0d", value);
      read(1, 0, 0, value);
      $display("pilot_p_1 = %0d", value);
      read(0, 0, 1, value);
      $display("pilot_p_range_1 = %0d", value);
      read(0, 1, 0, value);
      $display("reference_0 = %0d", value);
      request(2, pre, post);
      read(0, 0, 0, value);
      $display("pilot_d_0 = %0d", value);
      read(1, 0, 0, value);
      $display("pilot_d_1 = %0d", value);
      request(0, 0, 0);
      read(0, 0, 0, value);
      $display("idle_0 = %0d", value);
    end

    if (probe == "eye") begin
      model.eye(pre, post, height, width);
      $display("eye_height_mvppd = %0.3f", 1.0e3 * height);
      $display("eye_width_ui = %0.4f", width);
    end

    if (probe == "decisions") begin
      request(3, pre, post);
      if (!$value$plusargs("words=%d", words)) words = 1000;
      if (!$value$plusargs("skip=%d", skip)) skip = 0;
      repeat (skip) @(posedge ck2g);
      repeat (words) begin
        @(posedge ck2g);
        bits += $countones(known);
        errors += $countones((din ^ expected) & known);
        ones += $countones(expected & known);
        error_ones += $countones(ein & expected & known);
        slips += slip_steps;
      end
      $display("bits = %0d", bits);
      $display("errors = %0d", errors);
      $display("slips = %0d", slips);
      $display("ones = %0d", ones);
      $display("error_ones = %0d", error_ones);
    end
    $finish;
  end

endmodule
