module tb_tap_search;

  logic             clk = 1'b0;
  logic             rst_n = 1'b0;
  logic             start = 1'b0;
  logic             probe_done = 1'b0;
  logic             first_above = 1'b0;
  logic             first_below = 1'b0;
  logic             probe_req, probe_pre, done, post_limit, pre_limit;
  logic signed [4:0] post;
  logic [2:0]       pre;
  logic [1:0]       stage;

  integer           mode, post_zero, pre_zero, probes, cycles, error;

  tap_search dut (.*);

  always #500 clk = ~clk;

  // sign of the error at the codes under test: stuck above, stuck below, or a crossing at post_zero and pre_zero
  function automatic integer error_sign(input logic pre_axis, input integer post_code, input integer pre_code);
    if (mode == 1) return 1;
    if (mode == 2) return -1;
    if (pre_axis) return pre_code < pre_zero ? 1 : pre_code > pre_zero ? -1 : 0;
    return post_code > post_zero ? 1 : post_code < post_zero ? -1 : 0;
  endfunction

  initial begin
    if (!$value$plusargs("mode=%d", mode)) $fatal(1, "FATAL no +mode");
    if (!$value$plusargs("post_zero=%d", post_zero)) post_zero = 0;
    if (!$value$plusargs("pre_zero=%d", pre_zero)) pre_zero = 0;
    probes = 0;
    cycles = 0;
    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    while (!done) begin
      @(negedge clk);
      cycles = cycles + 1;
      if (cycles > 5000) $fatal(1, "FATAL search never finished");
      if (probe_req) begin
        probes = probes + 1;
        error = error_sign(probe_pre, integer'(post), integer'(pre));
        $display("probe = %0d,%0d,%0d,%0d", probe_pre, post, pre, error);
        repeat (7) @(negedge clk);
        first_above = error > 0;
        first_below = error < 0;
        probe_done = 1'b1;
        @(negedge clk);
        probe_done = 1'b0;
      end
    end
    $display("post = %0d", post);
    $display("pre = %0d", pre);
    $display("post_limit = %0d", post_limit);
    $display("pre_limit = %0d", pre_limit);
    $display("probes = %0d", probes);
    $finish;
  end

endmodule
