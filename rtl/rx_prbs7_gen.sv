// PRBS7 (x^7 + x^6 + 1), twenty bits a word, bit 0 first.
`timescale 1ns / 1ps

module rx_prbs7_gen (
  input  logic [6:0]  state,       // state[k] is the bit k + 1 places back
  output logic [19:0] bits,
  output logic [6:0]  state_next
);

  logic [6:0] shift;

  always_comb begin
    shift = state;
    for (int i = 0; i < 20; i++) begin
      bits[i] = shift[6] ^ shift[5];
      shift   = {shift[5:0], bits[i]};
    end
    state_next = shift;
  end

endmodule
