// Reset testbench: counts unknown output bits of rx_logic during and after reset.
`timescale 1ns / 1ps

module reset_tb;

  localparam int RESET_CYCLES = 4;
  localparam int RUN_CYCLES   = 128;  // every address twice

  logic        wclk = 1'b0;
  logic        rst_n;
  logic [19:0] word;
  logic [4:0]  err;
  logic        idle_req;
  logic [5:0]  addr;
  logic [15:0] wdata;
  logic        we;
  logic [15:0] rdata;
  logic [6:0]  pi_code;
  logic [7:0]  tap_pre, tap_main, tap_post;
  logic [5:0]  trim_d0, trim_d1, trim_d2, trim_d3, trim_e, thr;
  logic        thr_sign, cal;
  logic [84:0] outputs;
  logic [31:0] pattern;
  int          unknown;
  int          samples;

  rx_logic dut (.*);

  assign outputs = {rdata, pi_code, tap_pre, tap_main, tap_post, trim_d0, trim_d1, trim_d2,
                    trim_d3, trim_e, thr, thr_sign, cal};

  always #8 wclk = ~wclk;

  function automatic int count_unknown(input logic [84:0] value);
    int n = 0;
    for (int i = 0; i < 85; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1)
        n++;
    return n;
  endfunction

  // STIMULUS
  // Inputs change on the falling edge, and outputs are sampled just before it.
  task automatic drive();
    pattern = {pattern[30:0], pattern[31] ^ pattern[21] ^ pattern[1] ^ pattern[0]};
    word    = {pattern[19:0]};
    err     = pattern[24:20];
    addr    = addr + 6'd1;
  endtask

  initial begin
    rst_n    = 1'b0;
    pattern  = 32'h1D87_2B41;
    word     = '0;
    err      = '0;
    idle_req = 1'b0;
    addr     = '0;
    wdata    = 16'h0000;
    we       = 1'b0;
    samples  = 0;

    // DURING RESET
    // Every flop resets asynchronously, so the outputs must be known before the first edge too.
    #1;
    unknown = count_unknown(outputs);
    $display("reset_tb: sample reset 0 %0d", unknown);
    samples++;
    for (int c = 1; c <= RESET_CYCLES; c++) begin
      @(posedge wclk);
      #7;
      unknown = count_unknown(outputs);
      $display("reset_tb: sample reset %0d %0d", c, unknown);
      samples++;
      @(negedge wclk);
      drive();
    end

    rst_n = 1'b1;

    // AFTER RELEASE
    for (int c = 0; c < RUN_CYCLES; c++) begin
      @(posedge wclk);
      #7;
      unknown = count_unknown(outputs);
      $display("reset_tb: sample run %0d %0d", c, unknown);
      samples++;
      @(negedge wclk);
      drive();
    end

    $display("reset_tb: end %0d", samples);
    $finish;
  end

endmodule
