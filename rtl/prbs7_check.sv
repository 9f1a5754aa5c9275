module prbs7_check (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] data,
  input  logic        count_enable,
  input  logic        clear,
  output logic        word_error,
  output logic [15:0] error_count
);

  logic [6:0]  history_q;
  logic [22:0] stream;
  logic [15:0] mismatch;
  logic [4:0]  mismatches_q;
  logic        count_enable_q;
  logic [15:0] error_count_q;
  logic [16:0] error_sum;

  // each bit against b[n-6] ^ b[n-7] of the received stream, x^7 + x^6 + 1
  assign stream = {data, history_q};
  always_comb begin
    for (int index = 0; index < 16; index++) begin
      mismatch[index] = stream[index + 7] ^ stream[index + 1] ^ stream[index];
    end
  end

  assign error_sum = {1'b0, error_count_q} + 17'(mismatches_q);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history_q      <= 7'd0;
      mismatches_q   <= 5'd0;
      count_enable_q <= 1'b0;
      error_count_q  <= 16'd0;
    end else begin
      history_q      <= data[15:9];
      mismatches_q   <= 5'($countones(mismatch));
      count_enable_q <= count_enable;
      if (clear) begin
        error_count_q <= 16'd0;
      end else if (count_enable_q) begin
        error_count_q <= error_sum[16] ? 16'hFFFF : error_sum[15:0];
      end
    end
  end

  assign word_error  = count_enable_q && mismatches_q != 5'd0;
  assign error_count = error_count_q;

endmodule
