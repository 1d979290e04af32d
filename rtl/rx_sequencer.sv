// Bring-up sequencer: reset, trim, acquire, adapt, centre, track, idle and resume.
`timescale 1ns / 1ps

module rx_sequencer #(
  parameter int GUARD_WORDS = 4
) (
  input  logic              wclk,
  input  logic              rst_n,
  input  logic              run,
  input  logic              idle_req,

  // trim
  output logic              trim_start,
  input  logic              trim_done,
  input  logic [4:0]        trim_failed,

  // detector
  input  logic signed [3:0] phase_vote,
  input  logic [2:0]        hits,
  input  logic [5:0]        thr,
  input  logic [7:0]        lock_limit,
  input  logic [3:0]        centre_fraction,
  input  logic [4:0]        centre_half_range,
  input  logic [6:0]        hit_limit,
  input  logic [7:0]        resume_words,

  // status
  output logic [3:0]        status,
  output logic              thr_settled,
  output logic              locked,
  output logic signed [7:0] centre_first,
  output logic signed [7:0] centre_last,

  // codes
  output logic              cal,
  output logic              load_seeds,
  output logic              thr_sign,
  output logic              vote_valid,
  output logic              thr_adapt,
  output logic              pre_adapt,
  output logic              post_adapt,
  output logic              centre_threshold,
  output logic [5:0]        thr_centre,

  // loop filter
  output logic              loop_clear,
  output logic              loop_freeze,
  output logic              hold_proportional,
  output logic              hold_integral,
  output logic              full_step,
  output logic signed [1:0] command,
  output logic              half_step,
  output logic signed [11:0] offset
);

  // STATES AND STATUS CODES
  typedef enum logic [3:0] {
    RESET   = 4'h0,
    TRIM    = 4'h1,
    ACQUIRE = 4'h2,
    ADAPT   = 4'h3,
    CENTRE  = 4'h4,
    TRACK   = 4'h5,
    IDLE    = 4'h6,
    RESUME  = 4'h7,
    FAILED  = 4'h8
  } state_t;

  typedef enum logic [2:0] {OUT, SETTLE, MEASURE, MOVE, READAPT, MEAN} centre_t;
  typedef enum logic [1:0] {CHECK, LATE, EARLY, FOUND} search_t;

  localparam logic [15:0] RESET_WORDS   = 16'd64;
  localparam logic [15:0] TRIM_TIMEOUT  = 16'd512;
  localparam logic [15:0] ACQUIRE_WORDS = 16'd16384;  // time-out
  localparam logic [15:0] ADAPT_WORDS   = 16'd2048;
  localparam int          BURST_BIT     = 5;          // taps adapt in the second 32 words of every 64
  localparam logic [8:0]  WINDOW_WORDS  = 9'd256;
  localparam logic [5:0]  POINT_WORDS   = 6'd63;      // hits are counted over 64 words
  localparam logic [10:0] READAPT_WORDS = 11'd512;
  localparam logic [2:0]  SETTLE_WORDS  = 3'd4;
  localparam logic [2:0]  REVERSALS     = 3'd4;
  localparam logic [8:0]  STILL_WORDS   = 9'd256;   // thr at a rail counts as settled

  state_t      state;
  centre_t     centre_step;
  logic [15:0] state_words;
  logic [3:0]  sign_timer;
  logic [2:0]  sign_age;
  logic        alternate;

  // thr settling
  logic [5:0]  thr_last;
  logic        thr_rising, thr_moved;
  logic        thr_direction, thr_turned;  // direction of the last move, and whether one was seen
  logic [2:0]  reversals;
  logic [8:0]  thr_still;  // words since thr last moved

  // lock windows
  logic [8:0]         window_words;
  logic signed [11:0] window_sum;
  logic [1:0]         good_windows;
  logic signed [11:0] window_next, lock_bound;

  // centring
  search_t           search;
  logic signed [7:0] cursor, probe, target, toward_probe, toward_target;
  logic signed [7:0] search_low, search_high, next_low, next_high, gap, far_late, far_early;
  logic signed [8:0] span_sum;
  logic              point_passed, moved;
  logic              second;  // the sweep after re-adapt
  logic [5:0]        point_words;
  logic [2:0]        settle_words;
  logic [8:0]        point_hits;
  logic [10:0]       readapt_words;
  logic [8:0]        mean_words;
  logic signed [15:0] mean_sum;
  logic [9:0]        thr_scaled;

  // THRESHOLD SIGN
  // The sign turns every 16 words, and the first GUARD_WORDS words after a turn were sliced
  // against the old sign, so their votes are dropped.
  assign alternate  = state == ACQUIRE || state == ADAPT || state == CENTRE ||
                      state == TRACK || state == RESUME;
  assign vote_valid = alternate && sign_age >= 3'(GUARD_WORDS);

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      thr_sign   <= 1'b0;
      sign_timer <= '0;
      sign_age   <= '0;
    end else if (!alternate) begin
      if (state != IDLE) begin
        thr_sign   <= 1'b0;
        sign_timer <= '0;
        sign_age   <= '0;
      end
    end else begin
      sign_timer <= sign_timer + 4'd1;
      if (sign_timer == 4'd15) begin
        thr_sign <= ~thr_sign;
        sign_age <= '0;
      end else if (sign_age != 3'd7) begin
        sign_age <= sign_age + 3'd1;
      end
    end
  end

  // CENTRING THRESHOLD
  assign thr_scaled = 10'(thr) * 10'(centre_fraction);
  assign thr_centre = 6'(thr_scaled >> 4);

  // CONTROLS BY STATE
  always_comb begin
    cal               = state == TRIM;
    load_seeds        = state == RESET;
    loop_clear        = state == RESET;
    loop_freeze       = state == RESET || state == TRIM || state == FAILED;
    hold_proportional = 1'b0;
    hold_integral     = 1'b0;
    full_step         = 1'b0;
    command           = 2'sd0;
    half_step         = 1'b0;
    thr_adapt         = 1'b0;
    pre_adapt         = 1'b0;
    post_adapt        = 1'b0;
    centre_threshold  = 1'b0;
    case (state)
      // Votes taken before thr settles carry no phase information (DR4), and integrating them
      // winds the frequency up far enough at -100 ppm that the loop never pulls in.
      ACQUIRE: begin
        thr_adapt     = 1'b1;
        hold_integral = !thr_settled;
      end
      // Post adapts in the bursts too. With the loop free it nulls the detector's post term, and
      // the loop then walks early until the pre term is zero as well (DR5).
      ADAPT: begin
        thr_adapt = 1'b1;
        if (state_words[BURST_BIT]) begin
          pre_adapt         = 1'b1;
          post_adapt        = 1'b1;
          hold_proportional = 1'b1;
          hold_integral     = 1'b1;
        end
      end
      CENTRE: begin
        hold_proportional = 1'b1;
        hold_integral     = 1'b1;
        case (centre_step)
          OUT: begin
            centre_threshold = 1'b1;
            command          = toward_probe[1:0];
          end
          SETTLE, MEASURE: centre_threshold = 1'b1;
          MOVE: begin
            centre_threshold = 1'b1;
            command          = toward_target[1:0];
            half_step        = !moved && span_sum[0];
          end
          READAPT: begin
            thr_adapt  = 1'b1;
            pre_adapt  = 1'b1;
            post_adapt = 1'b1;
          end
          MEAN: thr_adapt = 1'b1;
          default: ;
        endcase
      end
      // Post stays frozen too once the loop is free, because on a pulse with little pre-cursor
      // the phase and post can walk together.
      TRACK: thr_adapt = 1'b1;
      IDLE: begin
        hold_proportional = 1'b1;
        hold_integral     = 1'b1;
      end
      // The full-step votes are far larger than track's, so the integral path is held at the
      // average frequency until track.
      RESUME: begin
        full_step     = 1'b1;
        hold_integral = 1'b1;
        thr_adapt     = 1'b1;
      end
      default: ;
    endcase
  end

  assign window_next = window_sum + 12'(phase_vote);
  assign lock_bound  = $signed({4'd0, lock_limit});

  // CENTRING SEARCH
  // Each edge of the passing range is found by bisection between the sweep's start code, which
  // passes, and one code beyond the half range. The target is the middle, with a half step when
  // the span is odd.
  assign span_sum      = 9'(centre_first) + 9'(centre_last);
  assign target        = span_sum[8:1];
  assign toward_probe  = (probe > cursor) ? 8'sd1 : ((probe < cursor) ? -8'sd1 : 8'sd0);
  assign toward_target = (target > cursor) ? 8'sd1 : ((target < cursor) ? -8'sd1 : 8'sd0);
  assign point_passed  = point_hits + 9'(vote_valid ? hits : 3'd0) <= 9'(hit_limit);
  assign far_late      = $signed({3'd0, centre_half_range}) + 8'sd1;
  assign far_early     = -far_late;
  assign next_low      = (search != CHECK && point_passed) ? probe : search_low;
  assign next_high     = (search != CHECK && !point_passed) ? probe : search_high;
  assign gap           = next_high - next_low;

  assign thr_moved   = thr != thr_last;
  assign thr_rising  = thr > thr_last;

  // SEQUENCE
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= RESET;
      status        <= 4'h0;
      state_words   <= '0;
      trim_start    <= 1'b0;
      thr_last      <= '0;
      thr_settled   <= 1'b0;
      thr_direction <= 1'b0;
      thr_turned    <= 1'b0;
      reversals     <= '0;
      thr_still     <= '0;
      locked        <= 1'b0;
      window_words  <= '0;
      window_sum    <= '0;
      good_windows  <= '0;
      centre_step   <= OUT;
      search        <= CHECK;
      second        <= 1'b0;
      cursor        <= '0;
      probe         <= '0;
      search_low    <= '0;
      search_high   <= '0;
      moved         <= 1'b0;
      point_words   <= '0;
      settle_words  <= '0;
      point_hits    <= '0;
      centre_first  <= '0;
      centre_last   <= '0;
      readapt_words <= '0;
      mean_words    <= '0;
      mean_sum      <= '0;
      offset        <= '0;
    end else if (!run) begin
      state       <= RESET;
      status      <= 4'h0;
      state_words <= '0;
      trim_start  <= 1'b0;
    end else begin
      trim_start  <= 1'b0;
      state_words <= (state_words == 16'hFFFF) ? state_words : state_words + 16'd1;

      case (state)
        RESET: begin
          offset       <= '0;
          locked       <= 1'b0;
          thr_settled  <= 1'b0;
          centre_first <= '0;
          centre_last  <= '0;
          if (state_words == RESET_WORDS - 16'd1) begin
            state       <= TRIM;
            status      <= 4'h1;
            state_words <= '0;
            trim_start  <= 1'b1;
          end
        end

        TRIM: begin
          if (trim_done && !trim_start) begin
            state_words <= '0;
            if (trim_failed != 5'd0) begin
              state  <= FAILED;
              status <= 4'h9;
            end else begin
              state        <= ACQUIRE;
              status       <= 4'h2;
              thr_last     <= thr;
              thr_turned   <= 1'b0;
              reversals    <= '0;
              thr_still    <= '0;
              window_words <= '0;
              window_sum   <= '0;
              good_windows <= '0;
            end
          end else if (state_words == TRIM_TIMEOUT) begin
            state  <= FAILED;
            status <= 4'h9;
          end
        end

        // DR4: lock is tested only once thr has turned back REVERSALS times, or rests at a rail.
        ACQUIRE: begin
          if (thr_moved) begin
            thr_last      <= thr;
            thr_direction <= thr_rising;
            thr_turned    <= 1'b1;
            if (thr_turned && thr_rising != thr_direction && reversals != REVERSALS)
              reversals <= reversals + 3'd1;
          end
          if (thr_moved)
            thr_still <= '0;
          else if (thr_still != STILL_WORDS)
            thr_still <= thr_still + 9'd1;
          if (reversals == REVERSALS || thr_still == STILL_WORDS)
            thr_settled <= 1'b1;

          if (thr_settled && vote_valid) begin
            window_words <= window_words + 9'd1;
            window_sum   <= window_next;
            if (window_words == WINDOW_WORDS - 9'd1) begin
              window_words <= '0;
              window_sum   <= '0;
              if (window_next <= lock_bound && window_next >= -lock_bound)
                good_windows <= (good_windows == 2'd2) ? good_windows : good_windows + 2'd1;
              else
                good_windows <= '0;
            end
          end

          if (good_windows == 2'd2) begin
            state       <= ADAPT;
            status      <= 4'h3;
            state_words <= '0;
            locked      <= 1'b1;
          end else if (state_words == ACQUIRE_WORDS) begin
            state  <= FAILED;
            status <= 4'hA;
          end
        end

        ADAPT: begin
          if (state_words == ADAPT_WORDS - 16'd1) begin
            state        <= CENTRE;
            status       <= 4'h4;
            state_words  <= '0;
            centre_step  <= OUT;
            search       <= CHECK;
            second       <= 1'b0;
            cursor       <= '0;
            probe        <= '0;
            moved        <= 1'b0;
            centre_first <= '0;
            centre_last  <= '0;
          end
        end

        // DR15 and R4: sweep, move to the middle of the passing range, re-adapt there with the
        // proportional path held, sweep again from there, and load the detector's mean into the
        // offset before release.
        CENTRE: begin
          case (centre_step)
            OUT: begin
              if (cursor == probe) begin
                centre_step  <= SETTLE;
                settle_words <= '0;
              end else begin
                cursor <= cursor + toward_probe;
              end
            end
            SETTLE: begin
              settle_words <= settle_words + 3'd1;
              if (settle_words == SETTLE_WORDS - 3'd1) begin
                centre_step <= MEASURE;
                point_words <= '0;
                point_hits  <= '0;
              end
            end
            MEASURE: begin
              point_words <= point_words + 6'd1;
              if (vote_valid)
                point_hits <= point_hits + 9'(hits);
              if (point_words == POINT_WORDS) begin
                centre_step <= OUT;
                case (search)
                  CHECK: begin
                    search      <= LATE;
                    search_low  <= '0;
                    search_high <= far_late;
                    probe       <= far_late >>> 1;
                    if (!point_passed) begin
                      state  <= FAILED;
                      status <= 4'hC;
                    end
                  end
                  LATE: begin
                    search_low  <= next_low;
                    search_high <= next_high;
                    probe       <= (next_low + next_high) >>> 1;
                    if (gap <= 8'sd1) begin
                      centre_last <= next_low;
                      search      <= EARLY;
                      search_low  <= '0;
                      search_high <= far_early;
                      probe       <= (centre_half_range == 5'd0) ? 8'sd0 : far_early >>> 1;
                    end
                  end
                  EARLY: begin
                    search_low  <= next_low;
                    search_high <= next_high;
                    probe       <= (next_low + next_high) >>> 1;
                    if (gap >= -8'sd1) begin
                      centre_first <= next_low;
                      search       <= FOUND;
                      centre_step  <= MOVE;
                    end
                  end
                  default: ;
                endcase
              end
            end
            MOVE: begin
              moved <= 1'b1;
              if (cursor == target && second) begin
                centre_step <= MEAN;
                mean_words  <= '0;
                mean_sum    <= '0;
              end else if (cursor == target) begin
                centre_step   <= READAPT;
                readapt_words <= '0;
              end else begin
                cursor <= cursor + toward_target;
              end
            end
            READAPT: begin
              readapt_words <= readapt_words + 11'd1;
              if (readapt_words == READAPT_WORDS - 11'd1) begin
                centre_step <= OUT;
                search      <= CHECK;
                second      <= 1'b1;
                cursor      <= '0;
                probe       <= '0;
                moved       <= 1'b0;
              end
            end
            MEAN: begin
              if (vote_valid) begin
                mean_words <= mean_words + 9'd1;
                mean_sum   <= mean_sum + 16'(phase_vote);
              end
              if (mean_words == WINDOW_WORDS) begin
                if (mean_sum > 16'sd2047)
                  offset <= -12'sd2047;
                else if (mean_sum < -16'sd2047)
                  offset <= 12'sd2047;
                else
                  offset <= -mean_sum[11:0];
                state       <= TRACK;
                status      <= 4'h5;
                state_words <= '0;
              end
            end
            default: centre_step <= OUT;
          endcase
        end

        TRACK: begin
          if (idle_req) begin
            state  <= IDLE;
            status <= 4'h6;
          end
        end

        IDLE: begin
          state_words <= '0;
          if (!idle_req) begin
            state  <= RESUME;
            status <= 4'h7;
          end
        end

        RESUME: begin
          if (idle_req) begin
            state  <= IDLE;
            status <= 4'h6;
          end else if (state_words >= 16'(resume_words)) begin
            state  <= TRACK;
            status <= 4'h5;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
