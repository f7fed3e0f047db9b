`timescale 1ns / 1ps

// Sequencer and select generator of lucentblock
module lucentblock_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        power_down,
    input  logic        start,
    input  logic        range_high,
    input  logic [15:0] seed,
    output logic        bias_en,
    output logic        pixel_reset,
    output logic        sample,
    output logic        transfer,
    output logic [15:0] select,
    output logic        range_q,
    output logic        valid,
    output logic        pass,
    output logic [2:0]  index,
    output logic        busy
);

  logic        gated_clk, rst_sync_n;
  logic        sleep_event, guard, start_sync;
  logic        valid_ungated, busy_ungated;
  logic        lfsr_load, lfsr_step;
  logic [15:0] lfsr_seed;

  // A procedure, not a continuous assignment: ngspice's bridge to Icarus sets the inputs while
  // it starts up, and a net that follows them at once reaches SPICE only at its next change
  always_comb bias_en = !power_down;

  // The pin closes the gate directly, ahead of every synchronizer, so nothing toggles asleep.
  // The exception is a reset released asleep: the gate stays open until the reset is through
  // its synchronizer, two edges, so that the first wake after it is no later than any other.
  // A free-running clock on the synchronizer would cost more than the logic's sleep budget.
  logic clock_enable;

  always_comb clock_enable = !power_down || (rst_n && !rst_sync_n);

  clock_gate u_clock_gate (
      .clk       (clk),
      .enable    (clock_enable),
      .gated_clk (gated_clk)
  );

  reset_sync u_reset_sync (
      .clk        (gated_clk),
      .rst_n      (rst_n),
      .rst_sync_n (rst_sync_n)
  );

  sleep_monitor u_sleep_monitor (
      .clk         (gated_clk),
      .rst_n       (rst_sync_n),
      .power_down  (power_down),
      .sleep_event (sleep_event),
      .guard       (guard)
  );

  // One stage more than power_down, so a sleep raised with start is always seen first
  synchronizer #(.STAGES(3)) u_start_sync (
      .clk   (gated_clk),
      .rst_n (rst_sync_n),
      .d     (start),
      .q     (start_sync)
  );

  sequencer u_sequencer (
      .clk         (gated_clk),
      .rst_n       (rst_sync_n),
      .sleep_event (sleep_event),
      .start_sync  (start_sync),
      .range_high  (range_high),
      .seed        (seed),
      .pixel_reset (pixel_reset),
      .sample      (sample),
      .transfer    (transfer),
      .valid_ungated (valid_ungated),
      .busy_ungated  (busy_ungated),
      .range_q     (range_q),
      .lfsr_seed   (lfsr_seed),
      .pass        (pass),
      .index       (index),
      .lfsr_load   (lfsr_load),
      .lfsr_step   (lfsr_step)
  );

  lfsr16 u_lfsr16 (
      .clk   (gated_clk),
      .rst_n (rst_sync_n),
      .load  (lfsr_load),
      .step  (lfsr_step),
      .seed  (lfsr_seed),
      .row   (select)
  );

  assign valid = valid_ungated && !guard;
  assign busy  = busy_ungated && !guard;

endmodule
