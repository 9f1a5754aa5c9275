module tb_prbs7;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [15:0] data = 16'h0000;
  logic        count_enable = 1'b0;
  logic        clear = 1'b0;
  logic        word_error;
  logic [15:0] error_count;

  logic [6:0]  state = 7'h7F;
  integer      word, bit_index, flip_word, flip_bit, second_word, second_bit, flagged;
  logic        feedback;

  prbs7_check dut (.*);

  always #500 clk = ~clk;

  always @(posedge clk) if (word_error) flagged = flagged + 1;

  initial begin
    if (!$value$plusargs("flip_word=%d", flip_word)) flip_word = -1;
    if (!$value$plusargs("flip_bit=%d", flip_bit)) flip_bit = 0;
    if (!$value$plusargs("second_word=%d", second_word)) second_word = -1;
    if (!$value$plusargs("second_bit=%d", second_bit)) second_bit = 0;
    flagged = 0;
    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    for (word = 0; word < 200; word = word + 1) begin
      @(negedge clk);
      count_enable = word >= 4;
      for (bit_index = 0; bit_index < 16; bit_index = bit_index + 1) begin
        feedback = state[6] ^ state[5];
        state = {state[5:0], feedback};
        data[bit_index] = feedback ^ ((word == flip_word && bit_index == flip_bit)
                                      || (word == second_word && bit_index == second_bit));
      end
      if (word == 100) $display("count_middle = %0d", error_count);
    end
    @(negedge clk);
    count_enable = 1'b0;
    repeat (4) @(negedge clk);
    $display("count = %0d", error_count);
    $display("flagged = %0d", flagged);
    @(negedge clk);
    clear = 1'b1;
    @(negedge clk);
    clear = 1'b0;
    $display("cleared = %0d", error_count);
    $finish;
  end

endmodule
