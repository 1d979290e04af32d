// Register block of the receiver logic, 16 bits a register.
`timescale 1ns / 1ps

module rx_regs (
  input  logic        wclk,
  input  logic        rst_n,
  input  logic [5:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,

  // written
  output logic        run,
  output logic        phase_invert,
  output logic        default_direction,
  output logic [7:0]  main_code,
  output logic [7:0]  pre_seed,
  output logic [7:0]  post_seed,
  output logic [5:0]  thr_seed,
  output logic [4:0]  kp,
  output logic [3:0]  ki,
  output logic [2:0]  tap_shift,
  output logic [2:0]  thr_shift,
  output logic [3:0]  centre_fraction,
  output logic [4:0]  centre_half_range,
  output logic [6:0]  hit_limit,
  output logic [7:0]  lock_limit,
  output logic [7:0]  resume_words,
  output logic        prbs_clear,

  // read
  input  logic [15:0] status,
  input  logic [6:0]  phase,
  input  logic [15:0] frequency,
  input  logic [11:0] offset,
  input  logic [7:0]  tap_pre,
  input  logic [7:0]  tap_post,
  input  logic [6:0]  threshold,
  input  logic [4:0][5:0] trim,
  input  logic [15:0] prbs_errors,
  input  logic [15:0] prbs_words,
  input  logic [15:0] centre_range
);

  // ADDRESS MAP
  localparam logic [5:0] ID          = 6'h00;
  localparam logic [5:0] CTRL        = 6'h01;
  localparam logic [5:0] STATUS      = 6'h02;
  localparam logic [5:0] MAIN        = 6'h03;
  localparam logic [5:0] PRE_SEED    = 6'h04;
  localparam logic [5:0] POST_SEED   = 6'h05;
  localparam logic [5:0] THR_SEED    = 6'h06;
  localparam logic [5:0] LOOP_GAIN   = 6'h07;
  localparam logic [5:0] LMS_STEP    = 6'h08;
  localparam logic [5:0] CENTRE      = 6'h09;
  localparam logic [5:0] LOCK        = 6'h0A;
  localparam logic [5:0] RESUME      = 6'h0B;
  localparam logic [5:0] PHASE       = 6'h0C;
  localparam logic [5:0] FREQUENCY   = 6'h0D;
  localparam logic [5:0] OFFSET      = 6'h0E;
  localparam logic [5:0] TAP_PRE     = 6'h0F;
  localparam logic [5:0] TAP_POST    = 6'h10;
  localparam logic [5:0] THRESHOLD   = 6'h11;
  localparam logic [5:0] TRIM_D01    = 6'h12;
  localparam logic [5:0] TRIM_D23    = 6'h13;
  localparam logic [5:0] TRIM_E      = 6'h14;
  localparam logic [5:0] PRBS_ERRORS = 6'h15;
  localparam logic [5:0] PRBS_WORDS  = 6'h16;
  localparam logic [5:0] CENTRE_SPAN = 6'h17;

  localparam logic [15:0] ID_VALUE = 16'h4B01;

  logic [15:0] ctrl, loop_gain, lms_step, centre, lock, resume;

  assign run               = ctrl[0];
  assign phase_invert      = ctrl[1];
  assign default_direction = ctrl[2];
  assign kp                = loop_gain[4:0];
  assign ki                = loop_gain[8:5];
  assign tap_shift         = lms_step[2:0];
  assign thr_shift         = lms_step[5:3];
  assign centre_fraction   = centre[3:0];
  assign centre_half_range = centre[8:4];
  assign hit_limit         = centre[15:9];
  assign lock_limit        = lock[7:0];
  assign resume_words      = resume[7:0];
  assign prbs_clear        = we && (addr == PRBS_ERRORS || addr == PRBS_WORDS);

  // WRITE
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      ctrl      <= 16'h0001;
      main_code <= 8'h7F;
      pre_seed  <= 8'h00;
      post_seed <= 8'h00;
      thr_seed  <= 6'd24;
      loop_gain <= 16'h0044;  // kp 4 (1/16 step a vote), ki 2
      lms_step  <= 16'h0024;  // 16 votes a tap code, 16 votes a threshold code
      centre    <= 16'h0145;  // 5/16 of the adapted level, up to 20 codes each side, no hit allowed
      lock      <= 16'd48;
      resume    <= 16'd64;
    end else if (we) begin
      case (addr)
        CTRL:      ctrl      <= {13'd0, wdata[2:0]};
        MAIN:      main_code <= wdata[7:0];
        PRE_SEED:  pre_seed  <= wdata[7:0];
        POST_SEED: post_seed <= wdata[7:0];
        THR_SEED:  thr_seed  <= wdata[5:0];
        LOOP_GAIN: loop_gain <= {7'd0, wdata[8:0]};
        LMS_STEP:  lms_step  <= {10'd0, wdata[5:0]};
        CENTRE:    centre    <= wdata;
        LOCK:      lock      <= {8'd0, wdata[7:0]};
        RESUME:    resume    <= {8'd0, wdata[7:0]};
        default: ;
      endcase
    end
  end

  // READ
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      rdata <= '0;
    end else begin
      case (addr)
        ID:          rdata <= ID_VALUE;
        CTRL:        rdata <= ctrl;
        STATUS:      rdata <= status;
        MAIN:        rdata <= {8'd0, main_code};
        PRE_SEED:    rdata <= {8'd0, pre_seed};
        POST_SEED:   rdata <= {8'd0, post_seed};
        THR_SEED:    rdata <= {10'd0, thr_seed};
        LOOP_GAIN:   rdata <= loop_gain;
        LMS_STEP:    rdata <= lms_step;
        CENTRE:      rdata <= centre;
        LOCK:        rdata <= lock;
        RESUME:      rdata <= resume;
        PHASE:       rdata <= {9'd0, phase};
        FREQUENCY:   rdata <= frequency;
        OFFSET:      rdata <= {{4{offset[11]}}, offset};
        TAP_PRE:     rdata <= {8'd0, tap_pre};
        TAP_POST:    rdata <= {8'd0, tap_post};
        THRESHOLD:   rdata <= {9'd0, threshold};
        TRIM_D01:    rdata <= {2'd0, trim[1], 2'd0, trim[0]};
        TRIM_D23:    rdata <= {2'd0, trim[3], 2'd0, trim[2]};
        TRIM_E:      rdata <= {10'd0, trim[4]};
        PRBS_ERRORS: rdata <= prbs_errors;
        PRBS_WORDS:  rdata <= prbs_words;
        CENTRE_SPAN: rdata <= centre_range;
        default:     rdata <= '0;
      endcase
    end
  end

endmodule
