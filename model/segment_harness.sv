`timescale 1ns / 1ps

// The model bench's segment: the host pins of a segment deck in benches/model/, the sequencer's RTL
// and the model, printing vout as valid falls
module segment_harness;

  localparam int PIXELS = 16;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        power_down = 1'b1;
  logic        start = 1'b0;
  logic        range_high = 1'b0;
  logic [15:0] seed = 16'h0000;

  logic        bias_en, pixel_reset, sample, transfer, range_q, valid, pass, busy;
  logic [15:0] select;
  logic [2:0]  index;
  real         iphoto [PIXELS];
  real         line [PIXELS];
  real         vout;

  lucentblock_logic u_logic (.*);

  lucentblock_model u_model (
      .bias_en, .pixel_reset, .sample, .transfer, .range_q, .select, .iphoto, .line, .vout
  );

  `include "model_parameters.svh"

  // Rising edges at 62.5 ns + k 125 ns, as the deck's clock source
  initial begin
    #62.5;
    forever begin
      clk = 1'b1;
      #62.5 clk = 1'b0;
      #62.5;
    end
  end

  // Host pins and light, from the files the bench writes
  string  path;
  integer file, count, pixel, setting;
  real    level, release_ns, start_ns, start_end_ns, stop_ns;

  initial begin
    if (!$value$plusargs("photocurrents=%s", path)) $fatal(1, "no +photocurrents=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %0s", path);
    for (pixel = 0; pixel < PIXELS; pixel++) begin
      count = $fscanf(file, "%f", level);
      if (count != 1) $fatal(1, "%0s holds fewer than %0d photocurrents", path, PIXELS);
      iphoto[pixel] = level;
    end
    $fclose(file);

    if (!$value$plusargs("seed=%h", setting)) $fatal(1, "no +seed=HEX");
    seed = setting[15:0];
    if (!$value$plusargs("range=%d", setting)) $fatal(1, "no +range=0|1");
    range_high = setting[0];
    if (!$value$plusargs("release=%f", release_ns)) $fatal(1, "no +release=NS");
    if (!$value$plusargs("start=%f", start_ns)) $fatal(1, "no +start=NS");
    if (!$value$plusargs("start_end=%f", start_end_ns)) $fatal(1, "no +start_end=NS");
    if (!$value$plusargs("stop=%f", stop_ns)) $fatal(1, "no +stop=NS");

    // the fixture's reset pulse, asleep from the start
    #50 rst_n = 1'b0;
    #250 rst_n = 1'b1;
  end

  initial begin
    #1;
    #(start_ns - 1.0) start = 1'b1;
    #(start_end_ns - start_ns) start = 1'b0;
  end

  initial begin
    #1;
    #(release_ns - 1.0) power_down = 1'b0;
  end

  initial begin
    #1;
    #(stop_ns - 1.0);
    $display("end %0.3f", $realtime);
    $finish;
  end

  always @(negedge valid) $display("valid %0.3f %0d %0d %0.9f", $realtime, pass, index, vout);

endmodule
