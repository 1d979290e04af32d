// Per-word votes of the Mueller-Muller detector, the sign-sign LMS and the centring count.
`timescale 1ns / 1ps

module rx_detector (
  input  logic [19:0]       word,
  input  logic [4:0]        err,
  input  logic              previous_bit,  // word bit 19 of the word before
  input  logic              thr_sign,      // 1 selects samples with d_k = -1
  output logic signed [3:0] phase_vote,
  output logic signed [3:0] pre_vote,
  output logic signed [3:0] post_vote,
  output logic signed [3:0] thr_vote,
  output logic [2:0]        hits
);

  logic [20:0] bits;  // bits[i + 1] is word bit i

  assign bits = {word, previous_bit};

  // A sample counts when its decision matches the threshold's sign. sgn(e_k) is +1 when err is
  // high for either sign, because the slicer compares against +thr or -thr.
  always_comb begin
    phase_vote = '0;
    pre_vote   = '0;
    post_vote  = '0;
    thr_vote   = '0;
    hits       = '0;
    for (int j = 0; j < 5; j++) begin
      if (bits[4*j+1] != thr_sign) begin
        pre_vote  = pre_vote + ((err[j] == bits[4*j+2]) ? 4'sd1 : -4'sd1);
        post_vote = post_vote + ((err[j] == bits[4*j]) ? 4'sd1 : -4'sd1);
        if (bits[4*j] != bits[4*j+2])
          phase_vote = phase_vote + ((err[j] == bits[4*j]) ? 4'sd1 : -4'sd1);
        thr_vote = thr_vote + ((err[j] != thr_sign) ? 4'sd1 : -4'sd1);
        if (err[j] == thr_sign)
          hits = hits + 3'd1;
      end
    end
  end

endmodule
