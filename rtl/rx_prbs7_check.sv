// Self-synchronising PRBS7 checker with an error counter.
`timescale 1ns / 1ps

module rx_prbs7_check (
  input  logic        wclk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [19:0] word,
  input  logic        clear,
  output logic        synchronised,
  output logic [15:0] errors,        // saturates
  output logic [15:0] words          // words compared in sync, saturates
);

  localparam logic [4:0] LOSS = 5'd6;  // errors in one word that drop sync

  logic [6:0]  state, state_next, word_state;
  logic [19:0] expected, wrong;
  logic [4:0]  wrong_count;
  logic        seeded;
  logic [16:0] errors_sum;

  rx_prbs7_gen generator (.state(state), .bits(expected), .state_next(state_next));

  // The last seven bits of the word, newest in bit 0.
  always_comb
    for (int k = 0; k < 7; k++)
      word_state[k] = word[19 - k];

  assign wrong = word ^ expected;

  always_comb begin
    wrong_count = '0;
    for (int i = 0; i < 20; i++)
      wrong_count = wrong_count + 5'(wrong[i]);
  end

  assign errors_sum = 17'(errors) + 17'(wrong_count);

  // SYNC
  // Out of sync the generator is seeded from the data and one clean word brings it in. In sync
  // it runs on its own, so a wrong bit is counted once and does not enter the prediction.
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= '0;
      seeded       <= 1'b0;
      synchronised <= 1'b0;
      errors       <= '0;
      words        <= '0;
    end else begin
      if (clear) begin
        errors <= '0;
        words  <= '0;
      end
      if (!enable) begin
        seeded       <= 1'b0;
        synchronised <= 1'b0;
      end else if (!synchronised) begin
        state        <= word_state;
        seeded       <= 1'b1;
        synchronised <= seeded && wrong_count == 5'd0 && word_state != 7'd0;
      end else begin
        state <= state_next;
        if (wrong_count >= LOSS) begin
          synchronised <= 1'b0;
          seeded       <= 1'b0;
        end
        if (!clear) begin
          errors <= errors_sum[16] ? 16'hFFFF : errors_sum[15:0];
          if (words != 16'hFFFF)
            words <= words + 16'd1;
        end
      end
    end
  end

endmodule
