module tb_cdr;

  import rx_ctrl_cfg_pkg::*;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [1:0]  cmd = CdrHold;
  logic [15:0] rp_mv = 16'd0;
  logic [7:0]  threshold_step = 8'd96;
  logic [15:0] data = 16'h0000;
  logic [15:0] err = 16'h0000;
  logic [5:0]  code, lad_th;
  logic [15:0] pi_q;
  logic        pi_si, pi_sq, walking, acquired;

  cdr dut (.*);

  always #500 clk = ~clk;

  // channel and sampling, in UI
  localparam int Symbols = 127;
  real    ppm, ui_tx, delay, noise_mv, phase, rp;
  integer steps, cycle, seed, loop_cycles, settle_cycles, last_change, slips, previous_symbol, limit;
  integer symbol_index, bit_index, index, first_symbol;
  logic [5:0]  previous_code;
  logic [5:0]  code_history [3];
  integer      prbs [Symbols];
  logic [6:0]  lfsr;
  real    worst_phase, sample_time, level, offset_ui, y;
  logic   counting;

  function automatic real pulse(input real tau);
    real value;
    value = 100.0 * $exp(-tau * tau / (2.0 * 0.42 * 0.42));
    if (tau > 0.5) value = value + 8.0 * $exp(-(tau - 0.5) / 1.5);
    return value;
  endfunction

  // each word is sampled with the code of two cycles before, the pipeline of the slicers and deserialiser
  always @(posedge clk) begin
    if (rst_n) begin
      cycle = cycle + 1;
      if (code != previous_code) begin
        if (code != previous_code + 6'd1 && code != previous_code - 6'd1) $display("ERROR code jumped");
        if (cycle - last_change < StepGap) $display("ERROR steps %0d cycles apart", cycle - last_change);
        steps = steps + (code == previous_code + 6'd1 ? 1 : -1);
        $display("step = %0d,%0d,%0d,%0d,%0d", cycle, code, pi_q, pi_si, pi_sq);
        last_change = cycle;
        previous_code = code;
      end
      code_history[2] = code_history[1];
      code_history[1] = code_history[0];
      code_history[0] = code;
      for (bit_index = 0; bit_index < 16; bit_index = bit_index + 1) begin
        sample_time = (cycle * 16 + bit_index) + phase;
        first_symbol = $rtoi((sample_time - delay) / ui_tx);
        y = 0.0;
        for (index = first_symbol - 3; index <= first_symbol + 6; index = index + 1) begin
          if (index >= 0) y = y + (2.0 * prbs[index % Symbols] - 1.0) * pulse(sample_time - delay - index * ui_tx);
        end
        y = y + $dist_normal(seed, 0, 100) * noise_mv / 100.0;
        data[bit_index] <= y > 0.0;
        err[bit_index] <= y > 6.0 * lad_th;
        if (counting) begin
          offset_ui = (sample_time - delay) / ui_tx;
          symbol_index = $rtoi(offset_ui + 0.5);
          if (offset_ui - symbol_index > worst_phase) worst_phase = offset_ui - symbol_index;
          if (symbol_index - offset_ui > worst_phase) worst_phase = symbol_index - offset_ui;
          if (previous_symbol >= 0 && symbol_index != previous_symbol + 1) slips = slips + 1;
          previous_symbol = symbol_index;
        end
      end
      phase = phase + (code_history[1] == code_history[2] + 6'd1 ? 1.0 / 32.0 :
                       code_history[1] == code_history[2] - 6'd1 ? -1.0 / 32.0 : 0.0);
    end
  end

  initial begin
    if (!$value$plusargs("ppm=%f", ppm)) ppm = 0.0;
    if (!$value$plusargs("delay=%f", delay)) delay = 3.4;
    if (!$value$plusargs("noise=%f", noise_mv)) noise_mv = 4.0;
    if (!$value$plusargs("rp=%f", rp)) rp = 100.0;
    if (!$value$plusargs("loop=%d", loop_cycles)) loop_cycles = 8000;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    ui_tx = 1.0 / (1.0 + ppm * 1e-6);
    lfsr = 7'h7F;
    for (index = 0; index < Symbols; index = index + 1) begin
      prbs[index] = lfsr[6] ^ lfsr[5];
      lfsr = {lfsr[5:0], lfsr[6] ^ lfsr[5]};
    end
    phase = 0.0;
    steps = 0;
    cycle = 0;
    slips = 0;
    last_change = -100;
    previous_code = 6'd0;
    code_history[0] = 6'd0;
    code_history[1] = 6'd0;
    code_history[2] = 6'd0;
    previous_symbol = -1;
    worst_phase = 0.0;
    counting = 1'b0;
    settle_cycles = 2000;
    rp_mv = 16'($rtoi(rp * 16.0));

    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    repeat (8) @(negedge clk);
    cmd = CdrLevel;
    @(negedge clk);
    @(negedge clk);
    while (dut.dividing_q) @(negedge clk);
    $display("threshold_start = %0d", lad_th);
    if ($test$plusargs("level_only")) $finish;
    repeat (LevelCycles) @(negedge clk);
    cmd = CdrAcquire;
    limit = 0;
    while (!acquired) begin
      @(negedge clk);
      limit = limit + 1;
      if (limit > 2000) $fatal(1, "FATAL never acquired");
    end
    $display("acquire_cycles = %0d", limit);
    $display("acquired_code = %0d", code);
    cmd = CdrLoop;
    repeat (settle_cycles) @(negedge clk);
    counting = 1'b1;
    repeat (loop_cycles) @(negedge clk);
    $display("slips = %0d", slips);
    $display("worst_phase = %0.3f", worst_phase);
    $display("threshold = %0d", lad_th);
    $display("steps = %0d", steps);
    $finish;
  end

endmodule
