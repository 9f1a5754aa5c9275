`timescale 1ps / 1ps

module rx_ctrl_reset;

  localparam int HALF_PERIOD_PS = 250;
  localparam int DESER_DELAY_PS = 60;
  localparam int CMP_DELAY_PS = 40;

  int unsigned cycles = 400;
  int unsigned rereset_at = 200;
  int unsigned seed = 1;

  logic        ck2g = 1'b0;
  logic        rst_n = 1'b0;
  logic [7:0]  din = 8'hxx;
  logic [7:0]  ein = 8'hxx;
  logic        cmp = 1'bx;
  logic [3:0]  reg_addr = 4'h0;
  logic [15:0] reg_wdata = 16'h0000;
  logic        reg_we = 1'b0;

  logic        ck1g;
  logic [15:0] data, err, pi_q, reg_rdata;
  logic        pi_si, pi_sq;
  logic [5:0]  lad_rd, lad_th;
  logic        pk_en, pk_rst, pk_pol, pk_ref;
  logic [1:0]  pk_rng;
  logic        bc_valid;
  logic [1:0]  bc_mode;
  logic [2:0]  bc_pre;
  logic [4:0]  bc_post;
  logic        trained, locked, fail;

  rx_ctrl dut (.*);

  // every output, in one vector, so that each bit can be named
  localparam int WIDTH = 1 + 16 + 16 + 16 + 2 + 6 + 6 + 4 + 2 + 1 + 2 + 3 + 5 + 16 + 3;
  logic [WIDTH-1:0] outputs;
  assign outputs = {ck1g, data, err, pi_q, pi_si, pi_sq, lad_rd, lad_th, pk_en, pk_rst, pk_pol,
                    pk_ref, pk_rng, bc_valid, bc_mode, bc_pre, bc_post, reg_rdata, trained,
                    locked, fail};

  logic [WIDTH-1:0] ever_unknown = '0;
  int unsigned      samples = 0;
  int unsigned      edges = 0;
  int unsigned      reads = 0;
  int unsigned      shown = 0;
  bit               under_reset = 1'b1;
  bit               cmp_known = 1'b0;

  always #HALF_PERIOD_PS ck2g = ~ck2g;

  // the deserialiser's outputs are unknown until the slicers are clocked, which the
  // bench takes to be the whole of each reset; afterwards they carry random bits
  always @(posedge ck2g) begin
    edges <= edges + 1;
    if (under_reset) begin
      din <= #DESER_DELAY_PS 8'hxx;
      ein <= #DESER_DELAY_PS 8'hxx;
    end else begin
      din <= #DESER_DELAY_PS 8'($urandom(seed));
      ein <= #DESER_DELAY_PS 8'($urandom(seed));
    end
  end

  // the comparator is clocked by ck1g, so it stays unknown until its first edge
  always @(posedge ck1g) begin
    if (under_reset) begin
      cmp_known <= 1'b0;
    end else begin
      cmp <= #CMP_DELAY_PS (cmp_known ? 1'($urandom(seed)) : 1'bx);
      cmp_known <= 1'b1;
    end
  end

  // the host reads every register in turn and never writes
  always @(posedge ck1g) begin
    reg_addr <= reg_addr + 4'h1;
    reads <= reads + 1;
  end

  // outputs are judged between clock edges, from the first ck2g edge under reset
  always @(negedge ck2g) begin
    if (edges > 0) begin
      samples <= samples + 1;
      for (int index = 0; index < WIDTH; index++) begin
        if ($isunknown(outputs[index])) ever_unknown[index] <= 1'b1;
      end
      assert (!$isunknown(outputs) || shown >= 5)
        else begin
          $display("unknown output at %0t ps: %b", $time, outputs);
          shown <= shown + 1;
        end
    end
  end

  function automatic int count_ones(logic [WIDTH-1:0] bits);
    int total = 0;
    for (int index = 0; index < WIDTH; index++) begin
      if (bits[index]) total++;
    end
    return total;
  endfunction

  task automatic hold_reset(int unsigned ck2g_cycles);
    under_reset = 1'b1;
    cmp = 1'bx;
    rst_n = 1'b0;
    repeat (ck2g_cycles) @(posedge ck2g);
    #(HALF_PERIOD_PS / 2) rst_n = 1'b1;
    under_reset = 1'b0;
  endtask

  initial begin
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("rereset=%d", rereset_at));
    void'($value$plusargs("seed=%d", seed));

    // power-up reset, held for eight ck2g cycles
    hold_reset(8);
    repeat (rereset_at) @(posedge ck1g);

    // a second reset while running, released away from a ck2g edge
    #(HALF_PERIOD_PS / 3);
    rst_n = 1'b0;
    hold_reset(5);
    repeat (cycles - rereset_at) @(posedge ck1g);
    @(negedge ck2g);
    #1;

    $display("cycles = %0d", cycles);
    $display("width = %0d", WIDTH);
    $display("samples = %0d", samples);
    $display("register_reads = %0d", reads);
    $display("unknown_outputs = %0d", count_ones(ever_unknown));
    $finish;
  end

endmodule
