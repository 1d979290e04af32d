// Training logic of the receiver slice on the word clock.
`timescale 1ns / 1ps

module rx_logic (
  input  logic        wclk,
  input  logic        rst_n,
  input  logic [19:0] word,
  input  logic [4:0]  err,
  input  logic        idle_req,
  input  logic [5:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,
  output logic [6:0]  pi_code,
  output logic [7:0]  tap_pre,
  output logic [7:0]  tap_main,
  output logic [7:0]  tap_post,
  output logic [5:0]  trim_d0,
  output logic [5:0]  trim_d1,
  output logic [5:0]  trim_d2,
  output logic [5:0]  trim_d3,
  output logic [5:0]  trim_e,
  output logic [5:0]  thr,
  output logic        thr_sign,
  output logic        cal
);

  // INPUT REGISTERS
  logic [19:0] word_q;
  logic [4:0]  err_q;
  logic        previous_bit;

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      word_q       <= '0;
      err_q        <= '0;
      previous_bit <= 1'b0;
    end else begin
      word_q       <= word;
      err_q        <= err;
      previous_bit <= word_q[19];
    end
  end

  // REGISTERS
  logic        run, phase_invert, default_direction, prbs_clear;
  logic [7:0]  main_code, pre_seed, post_seed, lock_limit, resume_words;
  logic [6:0]  hit_limit;
  logic [5:0]  thr_seed;
  logic [4:0]  kp;
  logic [3:0]  ki, centre_fraction;
  logic [4:0]  centre_half_range;
  logic [2:0]  tap_shift, thr_shift;
  logic [3:0]  status;
  logic        thr_settled, locked, prbs_synchronised;
  logic [15:0] prbs_errors, prbs_words;
  logic signed [7:0] centre_first, centre_last;
  logic signed [11:0] offset;
  logic [6:0]  phase;
  logic signed [21:0] frequency;
  logic [4:0][5:0] trim_code;
  logic [4:0]  trim_failed;
  logic signed [7:0] pre_value, post_value;
  logic signed [6:0] thr_value;

  rx_regs registers (
    .wclk, .rst_n, .addr, .wdata, .we, .rdata,
    .run, .phase_invert, .default_direction, .main_code, .pre_seed, .post_seed, .thr_seed,
    .kp, .ki, .tap_shift, .thr_shift, .centre_fraction, .centre_half_range, .hit_limit,
    .lock_limit, .resume_words, .prbs_clear,
    .status({4'd0, prbs_synchronised, locked, thr_settled, trim_failed, status}),
    .phase, .frequency(frequency[21:6]), .offset(offset), .tap_pre, .tap_post,
    .threshold({thr_sign, thr}), .trim(trim_code), .prbs_errors, .prbs_words,
    .centre_range({centre_last, centre_first})
  );

  // DETECTOR
  logic signed [3:0] phase_vote, pre_vote, post_vote, thr_vote;
  logic [2:0]        hits;

  rx_detector detector (
    .word(word_q), .err(err_q), .previous_bit, .thr_sign,
    .phase_vote, .pre_vote, .post_vote, .thr_vote, .hits
  );

  // SEQUENCER
  logic trim_start, trim_done, load_seeds, vote_valid, thr_adapt, pre_adapt, post_adapt;
  logic centre_threshold, loop_clear, loop_freeze, hold_proportional, hold_integral, full_step;
  logic cal_next;
  logic [5:0] thr_centre;
  logic signed [1:0] command;
  logic half_step;

  rx_sequencer sequencer (
    .wclk, .rst_n, .run, .idle_req, .trim_start, .trim_done, .trim_failed,
    .phase_vote, .hits, .thr(thr_value[5:0]), .lock_limit, .centre_fraction, .centre_half_range,
    .hit_limit, .resume_words, .status, .thr_settled, .locked, .centre_first, .centre_last,
    .cal(cal_next), .load_seeds, .thr_sign, .vote_valid, .thr_adapt, .pre_adapt, .post_adapt,
    .centre_threshold, .thr_centre, .loop_clear, .loop_freeze, .hold_proportional,
    .hold_integral, .full_step, .command, .half_step, .offset
  );

  // OFFSET TRIM
  rx_trim trim (
    .wclk, .rst_n, .start(trim_start), .word(word_q), .err(err_q),
    .code(trim_code), .done(trim_done), .failed(trim_failed)
  );

  // CDR LOOP
  rx_loop_filter loop_filter (
    .wclk, .rst_n, .enable(vote_valid), .vote(phase_vote), .offset, .invert(phase_invert),
    .kp, .ki, .hold_proportional, .hold_integral, .turn(1'b1), .full_step, .default_direction,
    .command, .half_step, .clear(loop_clear), .freeze(loop_freeze), .phase, .pi_code, .frequency
  );

  // SIGN-SIGN LMS
  // c_j moves against sgn(e_k) d_(k-j), so the tap votes enter negated.
  function automatic logic signed [7:0] to_signed(input logic [7:0] code);
    return code[7] ? -$signed({1'b0, code[6:0]}) : $signed({1'b0, code[6:0]});
  endfunction

  function automatic logic [7:0] to_sign_magnitude(input logic signed [7:0] value);
    logic [6:0] magnitude;
    magnitude = value[7] ? 7'(-value) : value[6:0];
    return {value[7], magnitude};
  endfunction

  rx_lms #(.WIDTH(8), .MIN(-127), .MAX(127)) pre_lms (
    .wclk, .rst_n, .load(load_seeds), .seed(to_signed(pre_seed)),
    .enable(pre_adapt && vote_valid), .vote(-pre_vote), .shift(tap_shift), .value(pre_value)
  );

  rx_lms #(.WIDTH(8), .MIN(-127), .MAX(127)) post_lms (
    .wclk, .rst_n, .load(load_seeds), .seed(to_signed(post_seed)),
    .enable(post_adapt && vote_valid), .vote(-post_vote), .shift(tap_shift), .value(post_value)
  );

  rx_lms #(.WIDTH(7), .MIN(0), .MAX(63)) thr_lms (
    .wclk, .rst_n, .load(load_seeds), .seed($signed({1'b0, thr_seed})),
    .enable(thr_adapt && vote_valid), .vote(thr_vote), .shift(thr_shift), .value(thr_value)
  );

  // PRBS7
  rx_prbs7_check prbs_checker (
    .wclk, .rst_n, .enable(run && !cal_next), .word(word_q), .clear(prbs_clear),
    .synchronised(prbs_synchronised), .errors(prbs_errors), .words(prbs_words)
  );

  // OUTPUT REGISTERS
  // Trim runs at threshold 0 so that the error slicer is nulled like the data slicers.
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      tap_pre  <= '0;
      tap_main <= '0;
      tap_post <= '0;
      thr      <= '0;
      cal      <= 1'b0;
    end else begin
      tap_pre  <= to_sign_magnitude(pre_value);
      tap_main <= main_code;
      tap_post <= to_sign_magnitude(post_value);
      cal      <= cal_next;
      if (cal_next)
        thr <= '0;
      else if (centre_threshold)
        thr <= thr_centre;
      else
        thr <= thr_value[5:0];
    end
  end

  // The frequency below 1/16384 step and the threshold's spare sign bit are not read out.
  logic unused_bits;
  assign unused_bits = ^{frequency[5:0], thr_value[6]};

  assign trim_d0 = trim_code[0];
  assign trim_d1 = trim_code[1];
  assign trim_d2 = trim_code[2];
  assign trim_d3 = trim_code[3];
  assign trim_e  = trim_code[4];

endmodule
