// CDR loop filter: proportional and integral paths into a fractional phase accumulator.
`timescale 1ns / 1ps

module rx_loop_filter (
  input  logic              wclk,
  input  logic              rst_n,
  input  logic              enable,           // votes of this word are valid
  input  logic signed [3:0] vote,             // net detector vote of the word
  input  logic signed [11:0] offset,          // detector offset, 1/256 vote per word
  input  logic              invert,           // a positive vote moves the code down
  input  logic [4:0]        kp,               // 1/64 step per vote, at most 16
  input  logic [3:0]        ki,               // 1/4096 step per word per vote
  input  logic              hold_proportional,
  input  logic              hold_integral,    // the average frequency is applied and kept
  input  logic              turn,             // apply the frequency at all
  input  logic              full_step,        // one step per word by the vote's sign
  input  logic              default_direction,// full-step direction while votes balance, 1 is down
  input  logic signed [1:0] command,          // extra step from the sequencer
  input  logic              half_step,        // extra half step from the sequencer
  input  logic              clear,
  input  logic              freeze,           // hold the code and every register
  output logic [6:0]        phase,            // binary interpolator code
  output logic [6:0]        pi_code,          // Gray code, straight from flops
  output logic signed [21:0] frequency        // 1/2^20 step per word
);

  // The accumulator counts 1/2^20 step.
  localparam logic signed [24:0] STEP     = 25'sd1048576;
  localparam logic signed [24:0] HALF     = 25'sd524288;
  localparam logic signed [24:0] QUARTER  = 25'sd262144;
  localparam logic signed [24:0] CARRY    = 25'sd4194304;  // four steps
  localparam logic signed [21:0] FREQ_MAX = 22'sd1048575;

  logic signed [12:0] error;
  logic [4:0]         gain;
  logic signed [24:0] proportional, integral_term, commanded, total, remainder;
  logic signed [21:0] frequency_next;
  logic signed [24:0] frequency_sum;
  logic signed [1:0]  step;
  logic [6:0]         phase_next;
  logic signed [24:0] accumulator;
  logic signed [29:0] average;  // frequency with 8 more fraction bits
  logic signed [29:0] average_next;

  // DETECTOR OUTPUT
  always_comb begin
    error = (13'(vote) <<< 8) + 13'(offset);
    if (invert)
      error = -error;
  end

  assign gain = (kp > 5'd16) ? 5'd16 : kp;

  // PROPORTIONAL PATH
  // A quarter step per word at most.
  always_comb begin
    proportional = (25'(error) * $signed(25'(gain))) <<< 6;
    if (proportional > QUARTER)
      proportional = QUARTER;
    else if (proportional < -QUARTER)
      proportional = -QUARTER;
    if (!enable || hold_proportional)
      proportional = '0;
    if (enable && full_step) begin
      if (error > 0)
        proportional = STEP;
      else if (error < 0)
        proportional = -STEP;
      else
        proportional = default_direction ? -STEP : STEP;
    end
  end

  // INTEGRAL PATH
  always_comb begin
    frequency_sum = 25'(frequency) + 25'(error) * $signed(25'(ki));
    if (frequency_sum > 25'(FREQ_MAX))
      frequency_next = FREQ_MAX;
    else if (frequency_sum < -25'(FREQ_MAX))
      frequency_next = -FREQ_MAX;
    else
      frequency_next = frequency_sum[21:0];
  end

  // AVERAGE FREQUENCY
  // The integral register wanders with every vote, so a held loop turns at its average over
  // about 256 words instead, which is also where the integral restarts on release.
  assign average_next = average + (((30'(frequency) <<< 8) - average) >>> 8);

  assign integral_term = turn ? 25'(frequency) : '0;
  assign commanded     = 25'(command) * STEP + (half_step ? HALF : 25'sd0);

  // ONE STEP PER WORD
  // What the step leaves over stays in the accumulator for the next word. The accumulator is
  // bounded at four steps, which only a sustained commanded slew can reach.
  always_comb begin
    total = accumulator + proportional + integral_term + commanded;
    if (total >= HALF) begin
      step      = 2'sd1;
      remainder = total - STEP;
    end else if (total < -HALF) begin
      step      = -2'sd1;
      remainder = total + STEP;
    end else begin
      step      = 2'sd0;
      remainder = total;
    end
    if (remainder > CARRY)
      remainder = CARRY;
    else if (remainder < -CARRY)
      remainder = -CARRY;
    phase_next = phase + 7'(step);
  end

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      accumulator <= '0;
      frequency   <= '0;
      average     <= '0;
      phase       <= '0;
      pi_code     <= '0;
    end else if (clear) begin
      accumulator <= '0;
      frequency   <= '0;
      average     <= '0;
    end else if (!freeze) begin
      accumulator <= remainder;
      phase       <= phase_next;
      pi_code     <= phase_next ^ (phase_next >> 1);
      if (hold_integral) begin
        frequency <= 22'(average >>> 8);
      end else begin
        average <= average_next;
        if (enable)
          frequency <= frequency_next;
      end
    end
  end

endmodule
