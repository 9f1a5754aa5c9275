module pk_decode
  import rx_ctrl_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        scale_op,
  input  logic [5:0]  code,
  input  logic [5:0]  base_code,
  input  logic [1:0]  code_range,
  input  logic        polarity,
  output logic        done,
  // after a scale op, invalid means the reference was refused and the scale is 1
  output logic        invalid,
  output logic [15:0] value
);

  typedef enum logic [2:0] {
    StIdle,
    StSegment,
    StMulPeak,
    StPeak,
    StMulScale,
    StDivide,
    StWindow
  } decode_e;

  localparam logic [15:0] ScaleOne  = 16'd1 << SlopeFraction;
  localparam logic [15:0] Saturated = 16'hFFFE;
  localparam logic [15:0] OverRange = 16'hFFFF;

  decode_e            state_q, state_d;
  logic               scale_op_q, scale_op_d;
  logic               polarity_q, polarity_d;
  logic [1:0]         law_range_q, law_range_d;
  logic signed [13:0] reading_q, reading_d;
  logic [4:0]         count_q, count_d;
  logic [31:0]        product_q, product_d;
  logic [31:0]        multiplicand_q, multiplicand_d;
  logic [27:0]        multiplier_q, multiplier_d;
  logic [16:0]        remainder_q, remainder_d;
  logic [15:0]        divisor_q, divisor_d;
  logic [15:0]        peak_q, peak_d;
  logic               done_q, done_d;
  logic               invalid_q, invalid_d;
  logic [15:0]        value_q, value_d;
  logic [1:0][15:0]   scale_q, scale_d;

  logic [2:0]  segment;
  logic [5:0]  point, previous_point;
  logic [31:0] product_next;
  logic [16:0] remainder_shifted;
  logic [19:0] rounded;

  // first law point at or above the reading, the last segment extending past the top
  always_comb begin
    segment = 3'(LawPoints - 1);
    for (int index = LawPoints - 1; index >= 1; index--) begin
      if ($signed({1'b0, law_reading({law_range_q, polarity_q, 3'(index)})}) >= reading_q) segment = 3'(index);
    end
  end

  assign point          = {law_range_q, polarity_q, segment};
  assign previous_point = {law_range_q, polarity_q, segment - 3'd1};

  // shift and add, then restoring division
  assign product_next      = multiplier_q[0] ? product_q + multiplicand_q : product_q;
  assign remainder_shifted = {remainder_q[15:0], multiplier_q[27]};
  assign rounded           = 20'((product_q + (32'd1 << (SlopeFraction - 1))) >> SlopeFraction);

  always_comb begin
    state_d        = state_q;
    scale_op_d     = scale_op_q;
    polarity_d     = polarity_q;
    law_range_d    = law_range_q;
    reading_d      = reading_q;
    count_d        = count_q;
    product_d      = product_q;
    multiplicand_d = multiplicand_q;
    multiplier_d   = multiplier_q;
    remainder_d    = remainder_q;
    divisor_d      = divisor_q;
    peak_d         = peak_q;
    done_d         = 1'b0;
    invalid_d      = invalid_q;
    value_d        = value_q;
    scale_d        = scale_q;

    unique case (state_q)
      // reading above baseline, tap from tap
      StIdle: begin
        if (start) begin
          scale_op_d  = scale_op;
          polarity_d  = polarity;
          law_range_d = scale_op ? ReferenceRange : code_range;
          reading_d   = 14'(code_centre(code)) - 14'(code_centre(base_code));
          invalid_d   = 1'b0;
          value_d     = 16'd0;
          if (base_code == 6'd0 || base_code == 6'd63 || (code == 6'd63 && (scale_op || code_range != 2'd2))) begin
            invalid_d = 1'b1;
            done_d    = 1'b1;
            if (scale_op) scale_d[polarity] = ScaleOne;
          end else if (code == 6'd63) begin
            value_d = OverRange;
            done_d  = 1'b1;
          end else begin
            state_d = StSegment;
          end
        end
      end

      StSegment: begin
        count_d        = 5'd0;
        product_d      = 32'd0;
        multiplicand_d = {19'd0, 13'(reading_q) - law_reading(previous_point)};
        multiplier_d   = {12'd0, law_slope(point)};
        peak_d         = law_peak(previous_point);
        if (reading_q <= 14'sd0) begin
          invalid_d = scale_op_q;
          done_d    = 1'b1;
          state_d   = StIdle;
          if (scale_op_q) scale_d[polarity_q] = ScaleOne;
        end else begin
          state_d = StMulPeak;
        end
      end

      StMulPeak: begin
        product_d      = product_next;
        multiplicand_d = multiplicand_q << 1;
        multiplier_d   = multiplier_q >> 1;
        count_d        = count_q + 5'd1;
        if (count_q == 5'd16) begin
          peak_d  = peak_q + rounded[15:0];
          state_d = StPeak;
        end
      end

      StPeak: begin
        count_d        = 5'd0;
        product_d      = 32'd0;
        multiplicand_d = {16'd0, peak_q};
        if (!scale_op_q) begin
          multiplier_d = {12'd0, scale_q[polarity_q]};
          state_d      = StMulScale;
        end else if (peak_q == 16'd0) begin
          scale_d[polarity_q] = ScaleOne;
          invalid_d           = 1'b1;
          done_d              = 1'b1;
          state_d             = StIdle;
        end else begin
          multiplier_d = {reference_peak(polarity_q), 12'd0} + 28'(peak_q >> 1);
          divisor_d    = peak_q;
          remainder_d  = 17'd0;
          state_d      = StDivide;
        end
      end

      StMulScale: begin
        product_d      = product_next;
        multiplicand_d = multiplicand_q << 1;
        multiplier_d   = multiplier_q >> 1;
        count_d        = count_q + 5'd1;
        if (count_q == 5'd16) begin
          value_d = rounded > 20'(Saturated) ? Saturated : rounded[15:0];
          done_d  = 1'b1;
          state_d = StIdle;
        end
      end

      // quotient bits are shifted into the multiplier register as the numerator leaves it
      StDivide: begin
        count_d = count_q + 5'd1;
        if (remainder_shifted >= {1'b0, divisor_q}) begin
          remainder_d  = remainder_shifted - {1'b0, divisor_q};
          multiplier_d = {multiplier_q[26:0], 1'b1};
        end else begin
          remainder_d  = remainder_shifted;
          multiplier_d = {multiplier_q[26:0], 1'b0};
        end
        if (count_q == 5'd27) state_d = StWindow;
      end

      // a reference on the foot of its law or far off tt would skew every reading, so the tt law alone is used
      StWindow: begin
        if (multiplier_q < 28'(ScaleLow) || multiplier_q > 28'(ScaleHigh)) begin
          scale_d[polarity_q] = ScaleOne;
          invalid_d           = 1'b1;
        end else begin
          scale_d[polarity_q] = multiplier_q[15:0];
        end
        done_d  = 1'b1;
        state_d = StIdle;
      end

      default: state_d = StIdle;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q        <= StIdle;
      scale_op_q     <= 1'b0;
      polarity_q     <= 1'b0;
      law_range_q    <= 2'd0;
      reading_q      <= 14'sd0;
      count_q        <= 5'd0;
      product_q      <= 32'd0;
      multiplicand_q <= 32'd0;
      multiplier_q   <= 28'd0;
      remainder_q    <= 17'd0;
      divisor_q      <= 16'd0;
      peak_q         <= 16'd0;
      done_q         <= 1'b0;
      invalid_q      <= 1'b0;
      value_q        <= 16'd0;
      scale_q        <= {ScaleOne, ScaleOne};
    end else begin
      state_q        <= state_d;
      scale_op_q     <= scale_op_d;
      polarity_q     <= polarity_d;
      law_range_q    <= law_range_d;
      reading_q      <= reading_d;
      count_q        <= count_d;
      product_q      <= product_d;
      multiplicand_q <= multiplicand_d;
      multiplier_q   <= multiplier_d;
      remainder_q    <= remainder_d;
      divisor_q      <= divisor_d;
      peak_q         <= peak_d;
      done_q         <= done_d;
      invalid_q      <= invalid_d;
      value_q        <= value_d;
      scale_q        <= scale_d;
    end
  end

  assign done    = done_q;
  assign invalid = invalid_q;
  assign value   = value_q;

endmodule
