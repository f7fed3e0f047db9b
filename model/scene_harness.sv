`timescale 1ns / 1ps

// One frame per block of a scene through the sequencer and the real-number model
module scene_harness;

  localparam real HALF = 62.5;
  localparam int  PIXELS = 16;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        power_down = 1'b0;
  logic        start = 1'b0;
  logic        range_high = 1'b1;
  logic [15:0] seed = 16'hACE1;

  logic        bias_en, pixel_reset, sample, transfer, range_q, valid, pass, busy;
  logic [15:0] select;
  logic [2:0]  index;

  real iphoto [PIXELS];
  real line [PIXELS];
  real vout;

  lucentblock_logic u_logic (.*);

  lucentblock_model u_model (
      .bias_en     (bias_en),
      .pixel_reset (pixel_reset),
      .sample      (sample),
      .transfer    (transfer),
      .range_q     (range_q),
      .select      (select),
      .iphoto      (iphoto),
      .line        (line),
      .vout        (vout)
  );

  `include "scene_parameters.svh"

  always #(HALF) clk = !clk;

  // Settings
  string  currents;
  integer setting, integrate, file, count;
  integer block = -1;

  initial begin
    if (!$value$plusargs("currents=%s", currents)) begin
      $display("error no +currents=FILE");
      $finish(0);
    end
    if ($value$plusargs("seed=%d", setting)) seed = setting[15:0];
    if ($value$plusargs("range=%d", setting)) range_high = setting[0];
    if (!$value$plusargs("integrate=%d", integrate)) integrate = 32;
    foreach (iphoto[i]) iphoto[i] = 0.0;
  end

  // Lines as sample ends, printed with vout when valid falls
  real    lines_sampled [PIXELS];
  realtime sampled_at;

  always @(negedge sample) begin
    sampled_at = $realtime;
    foreach (lines_sampled[i]) lines_sampled[i] = line[i];
  end

  always @(negedge pixel_reset)
    if (block >= 0) $display("reset %0d %.3f", block, $realtime);

  always @(negedge valid) if (block >= 0) begin
    $write("measurement %0d %0d %0d %.3f %.9f", block, pass, index, sampled_at, vout);
    foreach (lines_sampled[i]) $write(" %.9f", lines_sampled[i]);
    $write("\n");
  end

  task automatic edges(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic after_edge;
    @(posedge clk);
    #20;
  endtask

  task automatic run_pass;
    wait (busy);
    wait (!busy);
    after_edge();
    start = 1'b0;
  endtask

  // One line of sixteen photocurrents (A) per block
  function automatic int read_block(integer handle);
    int found;
    found = 0;
    foreach (iphoto[i]) if ($fscanf(handle, "%f", iphoto[i]) == 1) found++;
    return found;
  endfunction

  // A frame that never ends would run the free clock forever
  realtime begun;

  always @(posedge clk)
    if (busy === 1'bx || $realtime - begun > (integrate + 400) * 2 * HALF) begin
      $display("error block %0d did not finish its frame", block);
      $finish(0);
    end

  initial begin
    // The reset is asynchronous, so it needs a falling edge after time 0
    #10 rst_n = 1'b0;
    edges(3);
    after_edge();
    rst_n = 1'b1;
    edges(3);

    begun = $realtime;
    file = $fopen(currents, "r");
    if (file == 0) begin
      $display("error cannot open %s", currents);
      $finish(0);
    end

    block = 0;
    while (!$feof(file)) begin
      // Asleep with start pending, as a host would leave it between frames
      after_edge();
      begun = $realtime;
      power_down = 1'b1;
      count = read_block(file);
      if (count == 0 && $feof(file)) break;
      if (count != PIXELS) begin
        $display("error block %0d has %0d photocurrents, not sixteen", block, count);
        $finish(0);
      end
      start = 1'b1;
      edges(4);
      after_edge();
      power_down = 1'b0;

      // WAKE and the reset pass
      run_pass();

      // INTEGRATE, then the signal pass
      edges(integrate);
      after_edge();
      start = 1'b1;
      run_pass();
      block++;
    end

    $fclose(file);
    $display("blocks %0d", block);
    $finish(0);
  end

endmodule
