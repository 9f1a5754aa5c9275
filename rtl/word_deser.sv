module word_deser (
  input  logic        ck2g,
  input  logic        rst_n,
  input  logic [7:0]  din,
  input  logic [7:0]  ein,
  output logic        ck1g,
  output logic        rst_core_n,
  output logic [15:0] word_data,
  output logic [15:0] word_err
);

  logic [1:0]  reset_sync_q;
  logic        ck1g_q;
  logic        rst_core_q;
  logic [7:0]  early_data_q, early_err_q;
  logic [15:0] word_data_q, word_err_q;

  always_ff @(posedge ck2g or negedge rst_n) begin
    if (!rst_n) begin
      reset_sync_q <= 2'b00;
    end else begin
      reset_sync_q <= {reset_sync_q[0], 1'b1};
    end
  end

  // the 1 GHz reset is retimed on ck2g and released where ck1g falls, half a period
  // before the next rise. It also falls on the first ck2g edge of a reset held from
  // time zero, which resets the ck1g flops in simulation although ck1g is not running
  always_ff @(posedge ck2g or negedge rst_n) begin
    if (!rst_n) begin
      rst_core_q <= 1'b0;
    end else if (ck1g_q) begin
      rst_core_q <= reset_sync_q[1];
    end
  end

  // the word is completed on the edge where ck1g falls, so it is steady
  // half a ck1g period either side of the ck1g rising edge that takes it
  always_ff @(posedge ck2g or negedge rst_n) begin
    if (!rst_n) begin
      ck1g_q       <= 1'b0;
      early_data_q <= 8'h00;
      early_err_q  <= 8'h00;
      word_data_q  <= 16'h0000;
      word_err_q   <= 16'h0000;
    end else if (reset_sync_q[1]) begin
      ck1g_q <= ~ck1g_q;
      if (!ck1g_q) begin
        early_data_q <= din;
        early_err_q  <= ein;
      end else begin
        word_data_q <= {din, early_data_q};
        word_err_q  <= {ein, early_err_q};
      end
    end
  end

  // a named inverter drives ck1g, since the tree builder fails on a generated clock at the divider flop's own pin
`ifdef SYNTHESIS
  INVx3_ASAP7_75t_L u_ck1g_driver (.A(~ck1g_q), .Y(ck1g));
`else
  assign ck1g = ck1g_q;
`endif
  assign rst_core_n = rst_core_q;
  assign word_data  = word_data_q;
  assign word_err   = word_err_q;

endmodule
