// Offset trim of the four data slicers and the error slicer by binary search.
`timescale 1ns / 1ps

module rx_trim #(
  parameter int SETTLE_WORDS = 4
) (
  input  logic        wclk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [19:0] word,
  input  logic [4:0]  err,
  output logic [4:0][5:0] code,  // data slicers 0 to 3, then the error slicer
  output logic        done,
  output logic [4:0]  failed
);

  localparam int COUNT_WORDS = 16;
  localparam logic [6:0] MAJORITY = 7'd40;  // of 80 decisions

  typedef enum logic [1:0] {IDLE, SEARCH, CHECK, FINISHED} state_t;

  state_t     state;
  logic [2:0] bit_index;
  logic [4:0] word_count;
  logic [6:0] ones [5];
  logic [2:0] word_ones [5];
  logic       counting, last_word;
  logic [4:0] high;
  logic [5:0] trial [5];
  logic [5:0] decided [5];

  always_comb
    for (int s = 0; s < 5; s++)
      code[s] = trial[s];

  // DECISIONS OF ONE WORD
  always_comb begin
    for (int s = 0; s < 4; s++)
      word_ones[s] = 3'(word[s]) + 3'(word[s+4]) + 3'(word[s+8]) + 3'(word[s+12]) + 3'(word[s+16]);
    word_ones[4] = 3'(err[0]) + 3'(err[1]) + 3'(err[2]) + 3'(err[3]) + 3'(err[4]);
  end

  assign counting  = word_count >= 5'(SETTLE_WORDS);
  assign last_word = word_count == 5'(SETTLE_WORDS + COUNT_WORDS - 1);

  always_comb
    for (int s = 0; s < 5; s++)
      high[s] = (ones[s] + 7'(word_ones[s])) > MAJORITY;

  // NEXT TRIAL
  always_comb
    for (int s = 0; s < 5; s++) begin
      decided[s] = trial[s];
      if (high[s])
        decided[s] = decided[s] & ~(6'd1 << bit_index);
      if (bit_index != 3'd0)
        decided[s] = decided[s] | (6'd1 << (bit_index - 3'd1));
    end

  // SEARCH
  // A bit is kept while out_p stays low by majority, since a higher code moves the slicer's
  // threshold negative. The range check needs only code 63 (never high) and code 0 (high there too).
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      bit_index  <= '0;
      word_count <= '0;
      done       <= 1'b0;
      failed     <= '0;
      for (int s = 0; s < 5; s++) begin
        trial[s] <= 6'd32;
        ones[s]  <= '0;
      end
    end else if (start) begin
      state      <= SEARCH;
      bit_index  <= 3'd5;
      word_count <= '0;
      done       <= 1'b0;
      failed     <= '0;
      for (int s = 0; s < 5; s++) begin
        trial[s] <= 6'd32;
        ones[s]  <= '0;
      end
    end else if (state == SEARCH || state == CHECK) begin
      word_count <= last_word ? '0 : word_count + 5'd1;
      for (int s = 0; s < 5; s++)
        if (last_word)
          ones[s] <= '0;
        else if (counting)
          ones[s] <= ones[s] + 7'(word_ones[s]);

      if (last_word && state == SEARCH) begin
        for (int s = 0; s < 5; s++)
          trial[s] <= decided[s];
        if (bit_index == 3'd0)
          state <= CHECK;
        else
          bit_index <= bit_index - 3'd1;
      end

      if (last_word && state == CHECK) begin
        for (int s = 0; s < 5; s++)
          failed[s] <= (trial[s] == 6'd63) || (trial[s] == 6'd0 && high[s]);
        state <= FINISHED;
        done  <= 1'b1;
      end
    end
  end

endmodule
