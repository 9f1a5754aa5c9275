module rx_regs
  import rx_ctrl_cfg_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  input  logic [15:0] status,
  input  logic [15:0] taps,
  input  logic [15:0] codes,
  input  logic [15:0] rp,
  input  logic [15:0] rd_pos,
  input  logic [15:0] rd_neg,
  input  logic [15:0] reference_codes,
  input  logic [15:0] base0,
  input  logic [15:0] base1,
  input  logic [15:0] base2,
  input  logic [15:0] prbs_count,
  output logic [7:0]  rp_minimum,
  output logic [5:0]  level_minimum,
  output logic [7:0]  settle,
  output logic [3:0]  d_plus,
  output logic [3:0]  d_minus,
  output logic [15:0] timeout_scale,
  output logic [15:0] bias_wait,
  output logic [7:0]  threshold_step,
  output logic [3:0]  lock_length
);

  logic [15:0] timeout_scale_q, bias_wait_q;
  logic [7:0]  rp_minimum_q, settle_q, threshold_step_q;
  logic [5:0]  level_minimum_q;
  logic [3:0]  d_plus_q, d_minus_q, lock_length_q;
  logic [15:0] rdata_q, rdata_d;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rp_minimum_q       <= RpMinimumDefault;
      level_minimum_q  <= LevelMinimumDefault;
      settle_q         <= SettleDefault;
      d_plus_q         <= DPlusDefault;
      d_minus_q        <= DMinusDefault;
      timeout_scale_q  <= TimeoutScaleDefault;
      bias_wait_q      <= BiasWaitDefault;
      threshold_step_q <= ThresholdStepDefault;
      lock_length_q    <= LockLengthDefault;
    end else if (reg_we) begin
      unique case (reg_addr)
        AddrMinimum: begin
          rp_minimum_q      <= reg_wdata[7:0];
          level_minimum_q <= reg_wdata[13:8];
        end
        AddrReading: begin
          settle_q  <= reg_wdata[7:0];
          d_plus_q  <= reg_wdata[11:8];
          d_minus_q <= reg_wdata[15:12];
        end
        AddrTimeout:   timeout_scale_q <= reg_wdata;
        AddrBiasWait:  bias_wait_q <= reg_wdata;
        AddrLevel: begin
          threshold_step_q <= reg_wdata[7:0];
          lock_length_q    <= reg_wdata[11:8];
        end
        default: ;
      endcase
    end
  end

  always_comb begin
    unique case (reg_addr)
      AddrStatus:    rdata_d = status;
      AddrTaps:      rdata_d = taps;
      AddrCodes:     rdata_d = codes;
      AddrRp:        rdata_d = rp;
      AddrRdPos:     rdata_d = rd_pos;
      AddrRdNeg:     rdata_d = rd_neg;
      AddrReference: rdata_d = reference_codes;
      AddrBase0:     rdata_d = base0;
      AddrBase1:     rdata_d = base1;
      AddrBase2:     rdata_d = base2;
      AddrPrbsCount: rdata_d = prbs_count;
      AddrMinimum:   rdata_d = {2'd0, level_minimum_q, rp_minimum_q};
      AddrReading:   rdata_d = {d_minus_q, d_plus_q, settle_q};
      AddrTimeout:   rdata_d = timeout_scale_q;
      AddrBiasWait:  rdata_d = bias_wait_q;
      AddrLevel:     rdata_d = {4'd0, lock_length_q, threshold_step_q};
      default:       rdata_d = 16'h0000;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rdata_q <= 16'h0000;
    end else begin
      rdata_q <= rdata_d;
    end
  end

  assign reg_rdata      = rdata_q;
  assign rp_minimum       = rp_minimum_q;
  assign level_minimum  = level_minimum_q;
  assign settle         = settle_q;
  assign d_plus         = d_plus_q;
  assign d_minus        = d_minus_q;
  assign timeout_scale  = timeout_scale_q;
  assign bias_wait      = bias_wait_q;
  assign threshold_step = threshold_step_q;
  assign lock_length    = lock_length_q;

endmodule
