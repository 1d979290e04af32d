// Sign-sign integrator that moves one code after 2^shift net votes.
`timescale 1ns / 1ps

module rx_lms #(
  parameter int WIDTH = 8,
  parameter int MIN   = -127,
  parameter int MAX   = 127
) (
  input  logic                    wclk,
  input  logic                    rst_n,
  input  logic                    load,
  input  logic signed [WIDTH-1:0] seed,
  input  logic                    enable,
  input  logic signed [3:0]       vote,
  input  logic [2:0]              shift,
  output logic signed [WIDTH-1:0] value
);

  localparam logic signed [WIDTH-1:0] LOW  = WIDTH'(MIN);
  localparam logic signed [WIDTH-1:0] HIGH = WIDTH'(MAX);

  logic signed [8:0] votes, votes_next, limit;

  assign limit      = 9'sd1 <<< shift;
  assign votes_next = votes + 9'(vote);

  // A step that would pass a rail is dropped with its votes, so nothing winds up there.
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      value <= '0;
      votes <= '0;
    end else if (load) begin
      value <= seed;
      votes <= '0;
    end else if (enable) begin
      if (votes_next >= limit) begin
        votes <= votes_next - limit;
        if (value < HIGH)
          value <= value + 1'b1;
      end else if (votes_next <= -limit) begin
        votes <= votes_next + limit;
        if (value > LOW)
          value <= value - 1'b1;
      end else begin
        votes <= votes_next;
      end
    end
  end

endmodule
