module tb_pk_reader;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        polarity = 1'b0;
  logic        reference_select = 1'b0;
  logic [1:0]  first_range = 2'd0;
  logic        fall_through = 1'b1;
  logic [7:0]  settle_cycles = 8'd100;
  logic        cmp = 1'b0;
  logic        done, over_range, pk_rst, pk_pol, pk_ref;
  logic [5:0]  code, lad_rd;
  logic [1:0]  code_range, pk_rng;

  real         taps [64];
  real         gain [3];
  real         hold_mv;
  integer      file, index, cycles, reset_cycles, settle, fall;

  pk_reader dut (.*);

  always #500 clk = ~clk;

  // the comparator decides on the tap set during the cycle before its edge
  always @(posedge clk) cmp <= hold_mv * gain[pk_rng] > taps[lad_rd];

  always @(posedge clk) if (rst_n && pk_rst) reset_cycles = reset_cycles + 1;

  initial begin
    gain[0] = 1.0;
    gain[1] = 0.4;
    gain[2] = 0.16;
    file = $fopen("taps.txt", "r");
    if (file == 0) $fatal(1, "FATAL no taps.txt");
    for (index = 0; index < 64; index = index + 1) begin
      if ($fscanf(file, "%f\n", taps[index]) != 1) $fatal(1, "FATAL short taps.txt");
    end
    if (!$value$plusargs("hold=%f", hold_mv)) $fatal(1, "FATAL no +hold");
    if ($value$plusargs("settle=%d", settle)) settle_cycles = settle[7:0];
    if ($value$plusargs("fall=%d", fall)) fall_through = fall[0];
    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    cycles = 1;
    reset_cycles = 0;
    while (!done) begin
      @(negedge clk);
      cycles = cycles + 1;
      if (cycles > 2000) $fatal(1, "FATAL reading never finished");
    end
    $display("code = %0d", code);
    $display("range = %0d", code_range);
    $display("over = %0d", over_range);
    $display("cycles = %0d", cycles);
    $display("reset_cycles = %0d", reset_cycles);
    $finish;
  end

endmodule
