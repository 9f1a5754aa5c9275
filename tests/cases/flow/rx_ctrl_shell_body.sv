  logic [15:0] word_data, word_err;
  logic        rst_core_n;
  logic [97:0] state_q;

  word_deser u_word_deser (
    .ck2g,
    .rst_n,
    .din,
    .ein,
    .ck1g,
    .rst_core_n,
    .word_data,
    .word_err
  );

  always_ff @(posedge ck1g or negedge rst_core_n) begin
    if (!rst_core_n) begin
      state_q <= '0;
    end else begin
      state_q <= {state_q[96:0], cmp ^ reg_we}
                 ^ {word_data, word_err, reg_wdata, 16'(reg_addr), word_data ^ word_err, 18'h00000};
    end
  end

  assign {data, err, pi_q, pi_si, pi_sq, lad_rd, lad_th, pk_en, pk_rst, pk_pol, pk_ref, pk_rng, bc_valid, bc_mode,
          bc_pre, bc_post, reg_rdata, trained, locked, fail} = state_q;

endmodule
