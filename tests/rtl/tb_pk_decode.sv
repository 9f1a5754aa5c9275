module tb_pk_decode;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        scale_op = 1'b0;
  logic [5:0]  code = 6'd0, base_code = 6'd0;
  logic [1:0]  code_range = 2'd0;
  logic        polarity = 1'b0;
  logic        done, invalid;
  logic [15:0] value;
  integer      file, fields, op, a, b, c, d, cycles;

  pk_decode dut (.*);

  always #500 clk = ~clk;

  initial begin
    file = $fopen("vectors.txt", "r");
    if (file == 0) $fatal(1, "FATAL no vectors.txt");
    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    forever begin
      fields = $fscanf(file, "%d %d %d %d %d\n", op, a, b, c, d);
      if (fields != 5) break;
      @(negedge clk);
      scale_op = op[0];
      code = a[5:0];
      base_code = b[5:0];
      code_range = c[1:0];
      polarity = d[0];
      start = 1'b1;
      @(negedge clk);
      start = 1'b0;
      cycles = 0;
      while (!done) begin
        @(negedge clk);
        cycles = cycles + 1;
        if (cycles > 200) $fatal(1, "FATAL decode never finished");
      end
      $display("result = %0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d", op, a, b, c, d, value, invalid, cycles);
    end
    $display("finished = 1");
    $finish;
  end

endmodule
