module pk_reader
  import rx_ctrl_cfg_pkg::ResetCycles;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        polarity,
  input  logic        reference_select,
  input  logic [1:0]  first_range,
  input  logic        fall_through,
  input  logic [7:0]  settle_cycles,
  input  logic        cmp,
  output logic        done,
  output logic [5:0]  code,
  output logic [1:0]  code_range,
  output logic        over_range,
  output logic        pk_rst,
  output logic        pk_pol,
  output logic        pk_ref,
  output logic [1:0]  pk_rng,
  output logic [5:0]  lad_rd
);

  typedef enum logic [1:0] {
    StIdle,
    StReset,
    StSettle,
    StSar
  } reader_e;

  reader_e     state_q, state_d;
  logic [7:0]  count_q, count_d;
  logic [2:0]  bit_q, bit_d;
  logic        decide_q, decide_d;
  logic [5:0]  result_q, result_d;
  logic [5:0]  trial_q, trial_d;
  logic [1:0]  range_q, range_d;
  logic        polarity_q, polarity_d;
  logic        reference_q, reference_d;
  logic        fall_through_q, fall_through_d;
  logic        done_q, done_d;
  logic [5:0]  code_q, code_d;
  logic [5:0]  decided;

  // result with the bit under trial taken from the comparator
  assign decided = cmp ? trial_q : result_q;

  always_comb begin
    state_d        = state_q;
    count_d        = count_q;
    bit_d          = bit_q;
    decide_d       = decide_q;
    result_d       = result_q;
    trial_d        = trial_q;
    range_d        = range_q;
    polarity_d     = polarity_q;
    reference_d    = reference_q;
    fall_through_d = fall_through_q;
    done_d         = 1'b0;
    code_d         = code_q;

    unique case (state_q)
      StIdle: begin
        if (start) begin
          range_d        = first_range;
          polarity_d     = polarity;
          reference_d    = reference_select;
          fall_through_d = fall_through;
          count_d        = 8'd0;
          state_d        = StReset;
        end
      end

      StReset: begin
        count_d = count_q + 8'd1;
        if (count_q == 8'(ResetCycles - 1)) begin
          count_d = 8'd0;
          state_d = StSettle;
        end
      end

      StSettle: begin
        count_d = count_q + 8'd1;
        if (count_q >= settle_cycles) begin
          result_d = 6'd0;
          trial_d  = 6'd32;
          bit_d    = 3'd5;
          decide_d = 1'b0;
          state_d  = StSar;
        end
      end

      // set the tap, let the comparator decide on the next edge, read it on the one after
      StSar: begin
        decide_d = ~decide_q;
        if (decide_q) begin
          result_d = decided;
          if (bit_q == 3'd0) begin
            if (decided == 6'd63 && fall_through_q && range_q != 2'd2) begin
              range_d = range_q + 2'd1;
              count_d = 8'd0;
              state_d = StReset;
            end else begin
              code_d  = decided;
              trial_d = decided;
              done_d  = 1'b1;
              state_d = StIdle;
            end
          end else begin
            bit_d   = bit_q - 3'd1;
            trial_d = decided | (6'd1 << (bit_q - 3'd1));
          end
        end
      end

      default: state_d = StIdle;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q        <= StIdle;
      count_q        <= 8'd0;
      bit_q          <= 3'd0;
      decide_q       <= 1'b0;
      result_q       <= 6'd0;
      trial_q        <= 6'd0;
      range_q        <= 2'd0;
      polarity_q     <= 1'b0;
      reference_q    <= 1'b0;
      fall_through_q <= 1'b0;
      done_q         <= 1'b0;
      code_q         <= 6'd0;
    end else begin
      state_q        <= state_d;
      count_q        <= count_d;
      bit_q          <= bit_d;
      decide_q       <= decide_d;
      result_q       <= result_d;
      trial_q        <= trial_d;
      range_q        <= range_d;
      polarity_q     <= polarity_d;
      reference_q    <= reference_d;
      fall_through_q <= fall_through_d;
      done_q         <= done_d;
      code_q         <= code_d;
    end
  end

  assign done       = done_q;
  assign code       = code_q;
  assign code_range = range_q;
  assign over_range = code_q == 6'd63 && range_q == 2'd2;
  assign pk_rst     = state_q == StReset;
  assign pk_pol     = polarity_q;
  assign pk_ref     = reference_q;
  assign pk_rng     = range_q;
  assign lad_rd     = trial_q;

endmodule
