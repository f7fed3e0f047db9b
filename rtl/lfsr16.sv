`timescale 1ns / 1ps

// Select pattern generator: x^16 + x^14 + x^13 + x^11 + 1, sixteen steps per update. A load
// takes the seed (16'h0001 for a zero seed) sixteen steps on at once, so row 0 is ready one
// clock after the load and every later step gives the next row.
module lfsr16 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic        step,
    input  logic [15:0] seed,
    output logic [15:0] row
);

  function automatic logic [15:0] leap(input logic [15:0] state);
    logic [15:0] next;
    next = state;
    for (int count = 0; count < 16; count++)
      next = {next[14:0], next[15] ^ next[13] ^ next[12] ^ next[10]};
    return next;
  endfunction

  logic [15:0] origin;

  always_comb
    if (!load)              origin = row;
    else if (seed == '0)    origin = 16'h0001;
    else                    origin = seed;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)             row <= '0;
    else if (load || step)  row <= leap(origin);

endmodule
