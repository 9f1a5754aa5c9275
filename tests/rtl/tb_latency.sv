module tb_latency;

  logic        ck2g = 1'b0;
  logic        rst_n = 1'b1;
  logic [7:0]  din = 8'h00, ein = 8'h00;
  logic        cmp = 1'b0;
  logic        ck1g;
  logic [15:0] data, err, pi_q;
  logic        pi_si, pi_sq;
  logic [5:0]  lad_rd, lad_th;
  logic        pk_en, pk_rst, pk_pol, pk_ref;
  logic [1:0]  pk_rng;
  logic        bc_valid;
  logic [1:0]  bc_mode;
  logic [2:0]  bc_pre;
  logic [4:0]  bc_post;
  logic [3:0]  reg_addr = 4'h0;
  logic [15:0] reg_wdata = 16'h0000;
  logic        reg_we = 1'b0;
  logic [15:0] reg_rdata;
  logic        trained, locked, fail;

  rx_ctrl dut (.*);

  always #250 ck2g = ~ck2g;

  integer edges, first_edge, change_edge;
  logic [15:0] start_q;

  always @(posedge ck2g) edges = edges + 1;

  initial begin
    edges = 0;
    change_edge = -1;
    #100 rst_n = 1'b0;
    #3000 rst_n = 1'b1;
    repeat (20) @(posedge ck2g);

    // the loop alone, closed on a pattern with eight early votes a word
    force dut.u_train_seq.cdr_cmd_q = 2'd3;
    repeat (20) @(posedge ck2g);
    start_q = pi_q;

    // start on the earlier half of a word: the next ck2g edge is one where ck1g rises
    @(posedge ck1g);
    @(negedge ck1g);
    @(negedge ck2g);
    din = 8'hCC;
    ein = 8'h88;
    first_edge = edges + 1;
    while (change_edge < 0 && edges < first_edge + 100) begin
      @(posedge ck1g);
      #1;
      if (pi_q != start_q) change_edge = edges;
    end
    $display("first_edge = %0d", first_edge);
    $display("change_edge = %0d", change_edge);
    $display("ck1g_cycles = %0d", (change_edge - first_edge) / 2);
    $finish;
  end

endmodule
