`timescale 1ns / 1ps

// Activity of the routed netlist over a frame or a sleep, for the power reports
module activity_tb;

  localparam real PERIOD = 125.0;
  localparam real INPUT_DELAY = 25.0;
  localparam int TIMEOUT_CLOCKS = 400;
  localparam int SLEEP_CLOCKS = 160;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        power_down = 1'b0;
  logic        start = 1'b0;
  logic        range_high = 1'b1;
  logic [15:0] seed = 16'hACE1;

  wire         bias_en, pixel_reset, sample, transfer, range_q, valid, pass, busy;
  wire  [15:0] select;
  wire  [2:0]  index;

  lucentblock_logic dut (
      .clk         (clk),
      .rst_n       (rst_n),
      .power_down  (power_down),
      .start       (start),
      .range_high  (range_high),
      .seed        (seed),
      .bias_en     (bias_en),
      .pixel_reset (pixel_reset),
      .sample      (sample),
      .transfer    (transfer),
      .select      (select),
      .range_q     (range_q),
      .valid       (valid),
      .pass        (pass),
      .index       (index),
      .busy        (busy)
  );

  always #(PERIOD / 2) clk = ~clk;

  string   window, vcd;
  int      valid_count = 0;
  bit      counting = 1'b0;
  bit      checking = 1'b0;
  realtime window_start;

  always @(posedge valid)
    if (counting) valid_count++;

  // Inputs change a fifth of a period after the rising edge, as the host drives them
  task automatic host_step(int clocks = 1);
    repeat (clocks) @(posedge clk);
    #(INPUT_DELAY);
  endtask

  // A net, because Icarus finds this concatenation unknown inside a procedure when it is not
  wire outputs_known = !$isunknown({bias_en, pixel_reset, sample, transfer, select, range_q, valid, pass, index, busy});

  task automatic fail(string reason);
    $display("activity bench: %s", reason);
    $fatal(1);
  endtask

  task automatic begin_window(string name);
    if (window == name) begin
      $dumpfile(vcd);
      $dumpvars(0, dut);
    end
  endtask

  task automatic end_window(string name);
    if (window == name) begin
      $dumpflush;
      $display("activity bench: %s window from %.1f ns to %.1f ns", name, window_start, $realtime);
      $finish;
    end
  endtask

  task automatic pulse_start;
    start = 1'b1;
    host_step(4);
    start = 1'b0;
  endtask

  task automatic wait_busy(logic level);
    int clocks = 0;
    while (busy !== level) begin
      host_step();
      if (++clocks > TIMEOUT_CLOCKS) fail($sformatf("busy never became %b", level));
    end
  endtask

  initial begin
    if (!$value$plusargs("window=%s", window) || !(window == "active" || window == "sleep"))
      fail("+window must be active or sleep");
    if (!$value$plusargs("vcd=%s", vcd)) fail("+vcd is missing");

    // Reset while awake
    host_step(2);
    rst_n = 1'b0;
    host_step(4);
    rst_n = 1'b1;
    host_step(4);
    if (!outputs_known) fail("outputs unknown after reset");
    checking = 1'b1;

    // One frame: the reset pass, the shortest integration, then the signal pass
    window_start = $realtime;
    begin_window("active");
    counting = 1'b1;
    pulse_start();
    wait_busy(1'b1);
    wait_busy(1'b0);
    pulse_start();
    wait_busy(1'b1);
    wait_busy(1'b0);
    host_step(2);
    counting = 1'b0;
    if (valid_count != 16) fail($sformatf("%0d valid pulses in the frame, not 16", valid_count));
    end_window("active");

    // Sleep with the clock running into the gate
    power_down = 1'b1;
    host_step(8);
    if (bias_en !== 1'b0 || busy !== 1'b0 || valid !== 1'b0) fail("asleep but bias_en, busy or valid is not low");
    window_start = $realtime;
    begin_window("sleep");
    host_step(SLEEP_CLOCKS);
    end_window("sleep");
  end

  // Outputs stay known throughout
  always @(negedge clk)
    if (checking && !outputs_known)
      fail($sformatf("outputs unknown at %0t", $realtime));

endmodule
