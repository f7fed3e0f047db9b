`timescale 1ns / 1ps

// Drives lucentblock_logic through one scenario and prints every change of its pins
module logic_harness;

  localparam real HALF = 62.5;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        power_down = 1'b0;
  logic        start = 1'b0;
  logic        range_high = 1'b0;
  logic [15:0] seed = '0;

  logic        bias_en, pixel_reset, sample, transfer, range_q, valid, pass, busy;
  logic [15:0] select;
  logic [2:0]  index;

  lucentblock_logic dut (.*);

  always #(HALF) clk = !clk;

  initial begin
    $timeformat(-12, 0, "", 0);
    $monitor("%t %b %b %b %b %b %b %b %h %b %b %b %0d %b", $realtime, clk, power_down, start,
             bias_en, pixel_reset, sample, transfer, select, range_q, valid, pass, index, busy);
  end

  // Scenario settings
  string  scenario;
  integer setting, measurement, cycle, integrate, lead, offset_ps, release_ps, lag_ps, sleep_ns;

  initial begin
    if (!$value$plusargs("scenario=%s", scenario)) scenario = "frame";
    if ($value$plusargs("seed=%d", setting)) seed = setting[15:0];
    if ($value$plusargs("range=%d", setting)) range_high = setting[0];
    if (!$value$plusargs("measurement=%d", measurement)) measurement = 3;
    if (!$value$plusargs("cycle=%d", cycle)) cycle = 1;
    if (!$value$plusargs("integrate=%d", integrate)) integrate = 1;
    if (!$value$plusargs("lead=%d", lead)) lead = 2;
    if (!$value$plusargs("offset=%d", offset_ps)) offset_ps = 30000;
    if (!$value$plusargs("release=%d", release_ps)) release_ps = 30000;
    if (!$value$plusargs("lag=%d", lag_ps)) lag_ps = 0;
    if (!$value$plusargs("sleep=%d", sleep_ns)) sleep_ns = 2000;
  end

  // Nothing may be clocked while asleep
  always @(posedge dut.gated_clk)
    if (power_down) $display("error the gated clock ran at %t with power_down high", $realtime);

  initial begin
    #100us;
    $display("error the scenario did not finish");
    $finish(0);
  end

  task automatic edges(input int count);
    repeat (count) @(posedge clk);
  endtask

  // Inputs change this long after a rising edge
  task automatic after_edge(input int picoseconds);
    @(posedge clk);
    #(picoseconds * 1ps);
  endtask

  task automatic mark(input string name);
    $display("mark %s %t", name, $realtime);
  endtask

  task automatic pulse;
    mark("pulse");
    power_down = 1'b1;
    #20;
    power_down = 1'b0;
  endtask

  task automatic run_pass;
    after_edge(20000);
    start = 1'b1;
    wait (busy);
    wait (!busy);
    after_edge(20000);
    start = 1'b0;
  endtask

  // Sleep from offset_ps after an edge, with start lag_ps after power_down, and release
  // release_ps after the first edge that follows sleep_ns
  task automatic sleep_with_start;
    after_edge(offset_ps);
    power_down = 1'b1;
    #(lag_ps * 1ps);
    start = 1'b1;
    #(sleep_ns * 1ns);
    after_edge(release_ps);
    mark("release");
    power_down = 1'b0;
  endtask

  initial begin
    #1;
    edges(3);
    after_edge(20000);
    rst_n = 1'b1;
    edges(3);

    // Both passes, with INTEGRATE in between
    if (scenario == "frame") begin
      run_pass();
      edges(5);
      run_pass();
      edges(5);

    // A 20 ns power_down pulse in one cycle of a measurement of the reset pass
    end else if (scenario == "pulse") begin
      after_edge(20000);
      start = 1'b1;
      repeat (measurement + 1) @(posedge sample);
      edges(cycle - 1);
      after_edge(offset_ps);
      pulse();
      edges(40);

    // A 20 ns pulse about when a start raised in INTEGRATE or IDLE takes effect, lead clocks
    // after the start
    end else if (scenario == "late_pulse") begin
      if (integrate) begin
        run_pass();
        edges(4);
      end
      after_edge(20000);
      start = 1'b1;
      edges(lead);
      after_edge(offset_ps);
      pulse();
      edges(60);

    // power_down and start raised together in INTEGRATE
    end else if (scenario == "sleep_start") begin
      run_pass();
      edges(4);
      sleep_with_start();
      edges(40);

    // start raised while asleep outside a frame
    end else if (scenario == "wake") begin
      sleep_with_start();
      edges(40);

    end else begin
      $display("error unknown scenario %s", scenario);
    end

    mark("end");
    $finish(0);
  end

endmodule
