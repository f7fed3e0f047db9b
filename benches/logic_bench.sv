`timescale 1ns / 1ps

// Self-checking testbench of the sequencer around the real-number model, with the reset test
module logic_bench;

  localparam real PERIOD = 125.0;
  localparam real HALF = 62.5;
  localparam real TIME_LIMIT = 600000.0;

  // Kinds of check
  localparam int PATTERN = 0, TIMING = 1, GATING = 2, SEQUENCE = 3, MODEL = 4, KNOWN = 5, AIM = 6;
  localparam int KINDS = 7;

  // Host pins
  logic        clk = 1'b0;
  logic        rst_n, power_down, start, range_high;
  logic [15:0] seed;

  // Sequencer outputs
  logic        bias_en, pixel_reset, sample, transfer, range_q, valid, pass, busy;
  logic [15:0] select;
  logic [2:0]  index;

  // Readout
  real iphoto [16];
  real line [16];
  real vout;

  lucentblock_logic dut (
      .clk, .rst_n, .power_down, .start, .range_high, .seed,
      .bias_en, .pixel_reset, .sample, .transfer, .select, .range_q, .valid, .pass, .index, .busy
  );

  // CONVERSION of a 20 fF diode, so the lines move apart as they integrate. Steps 4 to 5 times
  // the defaults keep the run short, and the output still settles within a transfer.
  lucentblock_model #(.CONVERSION(0.05), .LINE_STEP(5.0), .STEP(1.0)) model (
      .bias_en, .pixel_reset, .sample, .transfer, .range_q, .select, .iphoto, .line, .vout
  );

  // A second sequencer on the same pins, powered up awake, for the reset test
  logic        awake_bias_en, awake_pixel_reset, awake_sample, awake_transfer, awake_range_q;
  logic        awake_valid, awake_pass, awake_busy;
  logic [15:0] awake_select;
  logic [2:0]  awake_index;

  lucentblock_logic dut_awake (
      .clk, .rst_n, .power_down(1'b0), .start, .range_high, .seed,
      .bias_en(awake_bias_en), .pixel_reset(awake_pixel_reset), .sample(awake_sample),
      .transfer(awake_transfer), .select(awake_select), .range_q(awake_range_q),
      .valid(awake_valid), .pass(awake_pass), .index(awake_index), .busy(awake_busy)
  );

  always #(HALF) clk = !clk;

  // Failures and checks
  int    failures = 0;
  int    unknown_outputs = 0;
  int    checks [KINDS];
  string scenario = "power_up";

  function automatic void check(input int kind, input bit passed, input string what);
    checks[kind]++;
    if (!passed) begin
      failures++;
      $display("fail at %0.3f ns in %s: %s", $realtime, scenario, what);
    end
  endfunction

  function automatic bit near(input real value, input real target);
    return value - target < 0.001 && target - value < 0.001;
  endfunction

  // True on a clock edge: phase 62.5 ns for rising edges, 0 for falling ones
  function automatic bit on_edge(input realtime time_ns, input real phase);
    real cycles;
    cycles = (time_ns - phase) / PERIOD;
    return near(cycles, $floor(cycles + 0.5));
  endfunction

  // Select rows from the output stream of x^16 + x^14 + x^13 + x^11 + 1, one bit at a time.
  // Stream bit n is bits n-16, n-14, n-13 and n-11 added. The loaded state holds stream bits
  // -15 to 0 (state bit i is stream bit -i), and bit i of row k is stream bit 16 (k + 1) - i, so
  // row 0 shares no bit with the seed. Array index is stream bit + 15.
  function automatic logic [15:0] reference_row(input logic [15:0] frame_seed, input int k);
    logic        stream [0:16 * 9 + 15];
    logic [15:0] state, row;
    state = frame_seed == 16'h0000 ? 16'h0001 : frame_seed;
    for (int i = 0; i < 16; i++) stream[15 - i] = state[i];
    for (int n = 1; n <= 16 * (k + 1); n++)
      stream[n + 15] = stream[n - 1] ^ stream[n + 1] ^ stream[n + 2] ^ stream[n + 4];
    for (int i = 0; i < 16; i++) row[i] = stream[16 * (k + 1) - i + 15];
    return row;
  endfunction

  // Release of power_down, for the wake and resume checks
  realtime release_time = 0.0;

  // Sleep and release
  int      since_rise = 0;  // awake clock edges since power_down last rose
  realtime after_release [12];
  int      edges_after_release = 12;

  // Frame, pass and measurement as the pins show them
  logic [15:0] frame_seed = '0;
  logic        frame_range = 1'b0;
  bit          frame_open = 0, frame_lost = 0, reset_pass_done = 0;
  bit          in_wake = 0, in_pass = 0;
  int          step = 0;  // 1 sample, 2 transfer, 3 hold
  int          measurement = 0, pass_number = 0, valid_in_pass = 0;
  realtime     pass_start = 0.0, sample_time = 0.0, valid_rise = 0.0, sample_fall = -1000.0;
  logic [15:0] expected_row = '0;

  // Counts that the scenarios read
  int      wakes = 0, activity = 0, cut_valids = 0;
  int      begun [2], done [2];
  realtime last_wake = 0.0;
  realtime last_pass_start [2], first_transfer_end [2];

  function automatic string here();
    return $sformatf("measurement %0d of pass %0d", measurement, pass_number);
  endfunction

  task automatic begin_measurement(input realtime edge_time, input int k);
    measurement  = k;
    step         = 1;
    sample_time  = edge_time;
    expected_row = reference_row(frame_seed, k);
    check(PATTERN, select === expected_row,
          $sformatf("%s: select %h where seed %h gives %h", here(), select, frame_seed, expected_row));
    check(SEQUENCE, index === k[2:0] && pass === pass_number[0],
          $sformatf("%s: index %0d and pass %b as sample rises", here(), index, pass));
    check(SEQUENCE, range_q === frame_range,
          $sformatf("%s: range_q %b, the frame latched %b", here(), range_q, frame_range));
  endtask

  task automatic begin_pass(input realtime edge_time, input int number);
    pass_number   = number;
    in_pass       = 1;
    valid_in_pass = 0;
    pass_start    = edge_time;
    begun[number]++;
    last_pass_start[number] = edge_time;
    check(SEQUENCE, index === 3'd0, $sformatf("pass %0d begins at index %0d", number, index));
    check(SEQUENCE, pass === number[0], $sformatf("pass %0d begins with pass %b", number, pass));
    begin_measurement(edge_time, 0);
  endtask

  task automatic end_pass;
    in_pass = 0;
    step    = 0;
  endtask

  // Between passes: WAKE, and the start of either pass
  task automatic idle_step(input realtime edge_time, input logic [15:0] seed_pins,
                           input logic range_pins);
    check(TIMING, !transfer, "transfer outside a measurement");

    if (pixel_reset && !in_wake) begin
      wakes++;
      last_wake       = edge_time;
      frame_seed      = seed_pins;
      frame_range     = range_pins;
      frame_open      = 1;
      frame_lost      = 0;
      reset_pass_done = 0;
    end

    if (sample) begin
      if (in_wake) begin
        begin_pass(edge_time, 0);
      end else begin
        check(SEQUENCE, pass === 1'b1, "a reset pass begins without WAKE");
        check(SEQUENCE, frame_open && reset_pass_done && !frame_lost,
              "a signal pass begins without a whole reset pass in its frame");
        begin_pass(edge_time, 1);
      end
    end else if (in_wake && !pixel_reset) begin
      check(SEQUENCE, 0, "WAKE ends without the reset pass");
    end
    in_wake = pixel_reset;
  endtask

  // One awake clock edge, 1 ns after it
  task automatic clock_step(input realtime edge_time, input logic [15:0] seed_pins,
                            input logic range_pins);
    bit acted, guarded;

    if (rst_n !== 1'b1) begin
      check(SEQUENCE, {pixel_reset, sample, transfer, select, range_q, valid, pass, index, busy} === '0,
            "outputs not at their reset values while rst_n is low");
      return;
    end

    // The sleep reaches the sequencer through two flip-flops and is acted on at the third edge
    acted   = since_rise == 3;
    guarded = since_rise <= 3;

    check(SEQUENCE, pixel_reset + sample + transfer <= 1, "pixel_reset, sample and transfer overlap");
    check(GATING, !busy || pixel_reset || sample || transfer, "busy with neither WAKE nor a pass");
    if (guarded) check(GATING, busy === 1'b0, "busy high before the sequencer acted on the sleep");
    else if (sample || transfer) check(GATING, busy === 1'b1, "busy low while a pass runs");
    if (step != 2 || acted) check(GATING, valid === 1'b0, "valid high outside the first half of hold");

    if (acted) begin
      check(SEQUENCE, !pixel_reset && !sample && !transfer,
            "still running at the third clock edge after power_down rose");
      in_wake = 0;
      end_pass();
      return;
    end

    case (step)
      1: begin
        check(TIMING, !sample && transfer === 1'b1, {here(), ": sample is not one clock, then transfer"});
        check(SEQUENCE, index === measurement[2:0] && pass === pass_number[0],
              {here(), ": index or pass moved in sample"});
        step = 2;
      end

      2: begin
        check(TIMING, transfer === 1'b1 && !sample, {here(), ": transfer is one clock only"});
        check(GATING, valid === !guarded,
              $sformatf("%s: valid %b at the start of hold, %0d clocks after power_down rose",
                        here(), valid, since_rise));
        if (measurement == 0) first_transfer_end[pass_number] = edge_time;
        if (!guarded) begin
          check(TIMING, near(sample_time - pass_start, 3 * measurement * PERIOD),
                {here(), ": not 3k clocks after its pass began"});
          check(TIMING, sample_time - release_time >= 500.0,
                $sformatf("%s: sampled %0.1f ns after power_down fell", here(), sample_time - release_time));
        end
        step = 3;
      end

      3: begin
        check(TIMING, !transfer, {here(), ": transfer longer than two clocks"});
        if (measurement < 7) begin
          check(TIMING, sample === 1'b1, {here(), ": the next measurement does not follow 3 clocks on"});
          if (sample) begin_measurement(edge_time, measurement + 1);
          else end_pass();
        end else begin
          check(SEQUENCE, !sample, $sformatf("pass %0d has a ninth measurement", pass_number));
          if (valid_in_pass == 8) begin
            done[pass_number]++;
            if (pass_number == 0) reset_pass_done = frame_open && !frame_lost;
            else frame_open = 0;
          end
          end_pass();
        end
      end

      default: idle_step(edge_time, seed_pins, range_pins);
    endcase
  endtask

  // Awake clock edges: the clock gate passes an edge when power_down is low as it rises
  always @(posedge clk) begin : clock_monitor
    bit          awake;
    logic [15:0] seed_pins;
    logic        range_pins;
    realtime     edge_time;
    awake      = power_down === 1'b0;
    seed_pins  = seed;
    range_pins = range_high;
    edge_time  = $realtime;
    if (awake) begin
      if (since_rise < 1000) since_rise++;
      if (edges_after_release < 12) begin
        after_release[edges_after_release] = edge_time;
        edges_after_release++;
      end
      #1;
      clock_step(edge_time, seed_pins, range_pins);
    end
  end

  // A sleep that begins inside a pass loses its frame
  always @(posedge power_down) begin
    since_rise = 0;
    if (in_pass) frame_lost = 1;
    #0.001;
    check(GATING, valid === 1'b0 && busy === 1'b0, "valid or busy high just after power_down rose");
  end

  always @(negedge power_down) begin
    release_time        = $realtime;
    edges_after_release = 0;
  end

  always @(power_down or bias_en) begin
    #0.001;
    check(GATING, bias_en === !power_down, $sformatf("bias_en %b with power_down %b", bias_en, power_down));
  end

  always @(posedge valid or posedge busy) begin
    #0.001;
    check(GATING, power_down === 1'b0, "valid or busy rose while power_down was high");
  end

  // Asleep the clock is gated, so only rst_n may move the outputs
  always @(pixel_reset or sample or transfer or select or range_q or pass or index)
    if (rst_n === 1'b1) check(GATING, power_down !== 1'b1, "outputs moved while power_down was high");

  // Edges of the gated clock with power_down high, which only a reset released asleep may take
  int gated_edges_asleep = 0;

  always @(posedge dut.gated_clk)
    if (power_down === 1'b1) gated_edges_asleep++;

  // A select change on the edge where sample falls races phi1e in the branches
  always @(negedge sample) sample_fall = $realtime;

  always @(select)
    if (rst_n === 1'b1)
      check(TIMING, sample === 1'b0 && $realtime - sample_fall >= HALF,
            $sformatf("select moved to %h with sample %b, %0.1f ns after sample fell", select, sample,
                      $realtime - sample_fall));

  always @(posedge valid) begin
    valid_rise = $realtime;
    check(TIMING, on_edge($realtime, HALF), "valid rose away from a rising clock edge");
  end

  // The ADC samples vout as valid falls. A fall with power_down high or rst_n low belongs to a
  // measurement that never completes.
  always @(negedge valid)
    if (power_down === 1'b1) begin
      cut_valids++;
    end else if (rst_n === 1'b1) begin
      check(TIMING, near($realtime - valid_rise, HALF) && on_edge($realtime, 0.0),
            $sformatf("%s: valid fell %0.1f ns after it rose, not on the falling edge in mid-hold",
                      here(), $realtime - valid_rise));
      check(SEQUENCE, step == 3, "valid fell outside a hold");
      check(SEQUENCE, index === measurement[2:0] && pass === pass_number[0],
            $sformatf("%s: index %0d and pass %b as valid falls", here(), index, pass));
      // the model latched the row and range that the PATTERN and SEQUENCE checks saw on the pins,
      // so its own held value is the reference; vout must have settled to it by now
      check(MODEL, vout - model.held < 1.0e-5 && model.held - vout < 1.0e-5,
            $sformatf("%s: vout %.6f V as valid falls, the model holds %.6f V", here(),
                      vout, model.held));
      if (step == 3) valid_in_pass++;
    end

  // rst_n clears everything at once
  always @(negedge rst_n) begin
    in_wake         = 0;
    frame_open      = 0;
    frame_lost      = 0;
    reset_pass_done = 0;
    end_pass();
    #1;
    check(SEQUENCE, {pixel_reset, sample, transfer, select, range_q, valid, pass, index, busy} === '0,
          "outputs not at their reset values 1 ns after rst_n fell");
  end

  always @(posedge pixel_reset or posedge sample or posedge transfer or posedge busy) activity++;

  // Reset test: an output counts once each time it turns unknown, from the first clock edge
  // after the first release of rst_n
  bit counting = 0;

  initial begin
    @(posedge rst_n);
    @(posedge clk);
    counting = 1;
  end

  function automatic string port_name(input int bit_number);
    if (bit_number == 26) return "bias_en";
    if (bit_number == 25) return "pixel_reset";
    if (bit_number == 24) return "sample";
    if (bit_number == 23) return "transfer";
    if (bit_number >= 7) return "select";
    if (bit_number == 6) return "range_q";
    if (bit_number == 5) return "valid";
    if (bit_number == 4) return "pass";
    if (bit_number >= 1) return "index";
    return "busy";
  endfunction

  function automatic logic [26:0] scan(input string unit, input logic [26:0] outputs,
                                       input logic [26:0] unknown_before);
    logic [26:0] unknown_now;
    string       name;
    checks[KNOWN]++;
    for (int i = 0; i < 27; i++) unknown_now[i] = outputs[i] !== 1'b0 && outputs[i] !== 1'b1;
    for (int i = 26; i >= 0; i--)
      if (unknown_now[i] && !unknown_before[i] && port_name(i) != name) begin
        name = port_name(i);
        unknown_outputs++;
        $display("unknown output at %0.3f ns in %s: %s.%s is %b", $realtime, scenario, unit, name,
                 outputs);
      end
    return unknown_now;
  endfunction

  wire [26:0] outputs_asleep = {bias_en, pixel_reset, sample, transfer, select, range_q, valid, pass,
                                index, busy};
  wire [26:0] outputs_awake = {awake_bias_en, awake_pixel_reset, awake_sample, awake_transfer,
                               awake_select, awake_range_q, awake_valid, awake_pass, awake_index,
                               awake_busy};
  logic [26:0] unknown_asleep = '0, unknown_awake = '0;

  always @(outputs_asleep or counting)
    if (counting) unknown_asleep = scan("dut", outputs_asleep, unknown_asleep);

  always @(outputs_awake or counting)
    if (counting) unknown_awake = scan("dut_awake", outputs_awake, unknown_awake);

  // Scenario steps. Pins never move within 5 ns of a rising clock edge, but for the releases of
  // power_down at the earliest and latest phases.
  task automatic next_edge;
    @(posedge clk);
    #2;
  endtask

  task automatic clocks(input int count);
    repeat (count) next_edge();
  endtask

  task automatic after_edge(input real offset);
    @(posedge clk);
    #(offset);
  endtask

  task automatic begin_scenario(input string name);
    scenario = name;
    $display("scenario %s at %0.1f ns", name, $realtime);
  endtask

  task automatic raise_start;
    after_edge(20.0);
    start = 1'b1;
  endtask

  task automatic lower_start;
    after_edge(20.0);
    start = 1'b0;
  endtask

  task automatic set_pins(input logic [15:0] frame_seed_pins, input logic high);
    after_edge(20.0);
    seed       = frame_seed_pins;
    range_high = high;
  endtask

  task automatic sleep(input real length);
    power_down = 1'b1;
    #(length);
  endtask

  task automatic release_at(input real offset);
    after_edge(offset);
    power_down = 1'b0;
  endtask

  task automatic pulse(input real width);
    power_down = 1'b1;
    #(width);
    power_down = 1'b0;
  endtask

  task automatic quiet(input int count, input string what);
    int previous;
    previous = activity;
    clocks(count);
    check(SEQUENCE, activity == previous, $sformatf("%s: WAKE, a pass or busy within %0d clocks", what, count));
  endtask

  // Waits, each with a limit in clocks
  task automatic await_wake(input int previous, input int limit);
    int count;
    count = 0;
    while (wakes == previous && count < limit) begin
      next_edge();
      count++;
    end
    check(SEQUENCE, wakes != previous, $sformatf("no WAKE within %0d clocks", limit));
  endtask

  task automatic await_done(input int number, input int previous, input int limit);
    int count;
    count = 0;
    while (done[number] == previous && count < limit) begin
      next_edge();
      count++;
    end
    check(SEQUENCE, done[number] != previous, $sformatf("pass %0d not completed within %0d clocks", number, limit));
  endtask

  task automatic await_step(input int number, input int k, input int wanted, input int limit);
    int count;
    count = 0;
    while (!(in_pass && pass_number == number && measurement == k && step == wanted) && count < limit) begin
      next_edge();
      count++;
    end
    check(SEQUENCE, in_pass && pass_number == number && measurement == k && step == wanted,
          $sformatf("measurement %0d of pass %0d not reached within %0d clocks", k, number, limit));
  endtask

  // The stimulus meets the state it was written for
  task automatic aim(input logic [2:0] state, input string name);
    check(AIM, dut.u_sequencer.state == state,
          $sformatf("stimulus for %s met sequencer state %0d", name, dut.u_sequencer.state));
  endtask

  // Frames
  task automatic reset_pass;
    int previous;
    previous = done[0];
    raise_start();
    await_done(0, previous, 40);
    lower_start();
  endtask

  task automatic signal_pass;
    int previous;
    previous = done[1];
    raise_start();
    await_done(1, previous, 40);
    lower_start();
  endtask

  task automatic whole_frame(input logic [15:0] frame_seed_pins, input logic high);
    int wakes_before, reset_before, signal_before;
    wakes_before  = wakes;
    reset_before  = done[0];
    signal_before = done[1];
    set_pins(frame_seed_pins, high);
    reset_pass();
    clocks(4);
    signal_pass();
    clocks(4);
    check(SEQUENCE, wakes == wakes_before + 1 && done[0] == reset_before + 1 && done[1] == signal_before + 1,
          $sformatf("a frame gave %0d WAKE, %0d reset and %0d signal passes", wakes - wakes_before,
                    done[0] - reset_before, done[1] - signal_before));
    check(SEQUENCE, frame_seed == frame_seed_pins && frame_range == high,
          $sformatf("the frame latched seed %h and range %b, the pins held %h and %b", frame_seed,
                    frame_range, frame_seed_pins, high));
  endtask

  task automatic check_rows(input logic [15:0] frame_seed_pins, input logic [0:7][15:0] rows);
    for (int k = 0; k < 8; k++)
      check(PATTERN, reference_row(frame_seed_pins, k) == rows[k],
            $sformatf("reference row %0d of seed %h is %h, not %h", k, frame_seed_pins,
                      reference_row(frame_seed_pins, k), rows[k]));
  endtask

  task automatic print_rows(input logic [15:0] frame_seed_pins);
    string text;
    text = $sformatf("rows of seed 0x%04h:", frame_seed_pins);
    for (int k = 0; k < 8; k++) text = {text, $sformatf(" %04h", reference_row(frame_seed_pins, k))};
    $display("%s", text);
  endtask

  // WAKE with start pending: 2 clocks after the synchronized release, first transfer within
  // limit of the release
  task automatic check_wake(input int wakes_before, input int reset_before, input real limit);
    check(SEQUENCE, wakes > wakes_before && done[0] > reset_before, "no whole reset pass after the release");
    check(TIMING, near(last_wake, after_release[3]),
          $sformatf("WAKE %0.1f ns after the release, not at the fourth clock edge (%0.1f ns)",
                    last_wake - release_time, after_release[3] - release_time));
    check(TIMING, near(last_pass_start[0], after_release[4]), "the reset pass does not follow WAKE");
    check(TIMING, first_transfer_end[0] - release_time <= limit,
          $sformatf("first transfer ends %0.1f ns after the release", first_transfer_end[0] - release_time));
  endtask

  // The reset pass after such a wake, then the signal pass of the same frame
  task automatic finish_woken_frame(input int wakes_before, input int reset_before, input real limit);
    await_done(0, reset_before, 40);
    check_wake(wakes_before, reset_before, limit);
    lower_start();
    clocks(4);
    signal_pass();
    clocks(4);
  endtask

  // RESUME with start pending: no pixel reset, at least 3 clocks after the synchronized
  // release, first sample 500 ns or more and first transfer end within 1 us of the release
  task automatic check_resume(input int wakes_before, input int signal_before);
    check(SEQUENCE, wakes == wakes_before, "pixel reset after a sleep in INTEGRATE");
    check(SEQUENCE, done[1] > signal_before, "no whole signal pass after the release");
    check(TIMING, last_pass_start[1] >= after_release[4] - 0.001,
          $sformatf("signal pass %0.1f ns after the synchronized release, under 3 clocks",
                    last_pass_start[1] - after_release[1]));
    check(TIMING, last_pass_start[1] - release_time >= 500.0,
          $sformatf("first signal sample %0.1f ns after the release", last_pass_start[1] - release_time));
    check(TIMING, first_transfer_end[1] - release_time <= 1000.0,
          $sformatf("first signal transfer ends %0.1f ns after the release",
                    first_transfer_end[1] - release_time));
  endtask

  // A pass hit by a sleep: no more valid in it, nothing runs until start rises again, and the
  // next frame begins with WAKE
  task automatic check_lost(input int number, input int valid_count, input int done_before);
    clocks(3);
    check(SEQUENCE, done[number] == done_before, $sformatf("pass %0d counted whole after a sleep in it", number));
    check(SEQUENCE, valid_in_pass == valid_count,
          $sformatf("%0d valid measurements in the pass, %0d expected", valid_in_pass, valid_count));
    quiet(20, "start held after the lost pass");
    lower_start();
    whole_frame(16'h2D4B, 1'b1);
  endtask

  task automatic report;
    $display("checks made: %0d pattern, %0d timing, %0d gating, %0d sequence, %0d model, %0d unknown-output scans, %0d stimulus aim",
             checks[PATTERN], checks[TIMING], checks[GATING], checks[SEQUENCE], checks[MODEL],
             checks[KNOWN], checks[AIM]);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
  endtask

  initial begin
    #(TIME_LIMIT);
    check(SEQUENCE, 0, "the scenarios did not finish within the time limit");
    report();
    $finish(0);
  end

  // Scenarios
  initial begin : scenarios
    int wakes_before, reset_before, signal_before, cut_before;
    real offsets [3];
    real phases [2];
    int gated_before;

    rst_n      = 1'b1;
    power_down = 1'b1;
    start      = 1'b0;
    range_high = 1'b0;
    seed       = 16'h0000;
    foreach (iphoto[i]) iphoto[i] = (i + 1) * 50.0e-15;

    // Reference rows against those that the frame bench prints
    check_rows(16'hACE1, {16'he455, 16'hdd17, 16'he30b, 16'h161d, 16'h3d27, 16'h8475, 16'h38af, 16'h0a8a});
    check_rows(16'h3C5A, {16'ha4b1, 16'h85cb, 16'h05df, 16'h87ad, 16'h51d8, 16'ha36b, 16'h58f7, 16'he26b});

    // Power-up asleep, reset released asleep
    begin_scenario("power_up_asleep");
    #50 rst_n = 1'b0;
    #250 rst_n = 1'b1;
    #700;
    release_at(30.0);
    quiet(20, "power-up");

    begin_scenario("frame_ace1_high_pins_moved");
    print_rows(16'hACE1);
    wakes_before  = wakes;
    reset_before  = done[0];
    signal_before = done[1];
    set_pins(16'hACE1, 1'b1);
    raise_start();
    await_step(0, 3, 1, 40);
    after_edge(30.0);
    seed       = 16'h5A5A;
    range_high = 1'b0;
    await_done(0, reset_before, 40);
    lower_start();
    clocks(6);
    signal_pass();
    clocks(4);
    check(SEQUENCE, wakes == wakes_before + 1 && done[0] == reset_before + 1 && done[1] == signal_before + 1,
          "one WAKE and both passes expected");
    check(SEQUENCE, frame_seed == 16'hACE1 && frame_range == 1'b1, "the frame did not latch seed ACE1, high range");

    begin_scenario("frame_3c5a_low_pins_moved");
    print_rows(16'h3C5A);
    set_pins(16'h3C5A, 1'b0);
    signal_before = done[1];
    reset_pass();
    set_pins(16'hFFFF, 1'b1);
    clocks(4);
    raise_start();
    await_step(1, 2, 1, 40);
    after_edge(30.0);
    seed = 16'h0000;
    await_done(1, signal_before, 40);
    lower_start();
    clocks(4);
    check(SEQUENCE, frame_seed == 16'h3C5A && frame_range == 1'b0, "the frame did not latch seed 3C5A, low range");

    begin_scenario("zero_seed");
    print_rows(16'h0000);
    whole_frame(16'h0000, 1'b1);

    // start while busy: a rise inside either pass starts nothing
    begin_scenario("start_while_busy");
    print_rows(16'hFFFF);
    set_pins(16'hFFFF, 1'b0);
    wakes_before  = wakes;
    reset_before  = done[0];
    signal_before = begun[1];
    raise_start();
    await_step(0, 1, 1, 40);
    lower_start();
    await_step(0, 3, 1, 40);
    raise_start();
    await_done(0, reset_before, 40);
    quiet(12, "start raised in the reset pass");
    check(SEQUENCE, begun[1] == signal_before, "a signal pass after start rose in the reset pass");
    lower_start();
    clocks(4);
    signal_before = done[1];
    raise_start();
    await_step(1, 1, 1, 40);
    lower_start();
    await_step(1, 3, 1, 40);
    raise_start();
    await_done(1, signal_before, 40);
    quiet(12, "start raised in the signal pass");
    check(SEQUENCE, wakes == wakes_before + 1, "start raised in the signal pass began a frame");
    lower_start();
    clocks(4);

    // Sleep in IDLE
    begin_scenario("sleep_in_idle");
    after_edge(40.0);
    aim(dut.u_sequencer.IDLE, "IDLE");
    sleep(1000.0);
    release_at(50.0);
    quiet(20, "release in IDLE");

    begin_scenario("start_during_sleep_in_idle");
    wakes_before = wakes;
    reset_before = done[0];
    after_edge(40.0);
    sleep(300.0);
    start = 1'b1;
    #700;
    release_at(90.0);
    finish_woken_frame(wakes_before, reset_before, 875.0);

    offsets = '{10.0, 62.0, 118.0};
    foreach (offsets[i]) begin
      begin_scenario($sformatf("start_with_power_down_in_idle_release_%0.0f", offsets[i]));
      wakes_before = wakes;
      reset_before = done[0];
      after_edge(40.0);
      power_down = 1'b1;
      start      = 1'b1;
      #1000;
      release_at(offsets[i]);
      finish_woken_frame(wakes_before, reset_before, 875.0);
    end

    begin_scenario("start_a_clock_before_power_down_in_idle");
    wakes_before = wakes;
    reset_before = done[0];
    raise_start();
    after_edge(20.0);
    sleep(1000.0);
    release_at(40.0);
    await_done(0, reset_before, 40);
    check(TIMING, first_transfer_end[0] - release_time <= 875.0,
          $sformatf("first transfer ends %0.1f ns after the release", first_transfer_end[0] - release_time));
    lower_start();
    clocks(4);
    signal_pass();
    clocks(4);

    // Sleep in WAKE: the reset pass runs whole after a new WAKE
    begin_scenario("sleep_in_wake");
    wakes_before = wakes;
    raise_start();
    await_wake(wakes_before, 10);
    #18;
    aim(dut.u_sequencer.WAKE, "WAKE");
    reset_before = done[0];
    wakes_before = wakes;
    sleep(1000.0);
    release_at(40.0);
    await_done(0, reset_before, 40);
    check(SEQUENCE, wakes > wakes_before, "no WAKE after the sleep in WAKE");
    lower_start();
    clocks(4);
    signal_pass();
    clocks(4);

    begin_scenario("pulse_in_wake");
    wakes_before = wakes;
    raise_start();
    await_wake(wakes_before, 10);
    #28;
    aim(dut.u_sequencer.WAKE, "WAKE");
    reset_before = done[0];
    wakes_before = wakes;
    pulse(20.0);
    await_done(0, reset_before, 40);
    check(SEQUENCE, wakes > wakes_before, "no WAKE after the pulse in WAKE");
    lower_start();
    clocks(4);
    signal_pass();
    clocks(4);

    // Sleep in either pass: the frame is lost
    begin_scenario("sleep_in_reset_pass");
    set_pins(16'hACE1, 1'b1);
    reset_before = done[0];
    raise_start();
    await_step(0, 3, 2, 40);
    #18;
    aim(dut.u_sequencer.PASS, "the reset pass");
    sleep(1000.0);
    release_at(40.0);
    check_lost(0, 3, reset_before);

    begin_scenario("sleep_in_signal_pass");
    set_pins(16'h3C5A, 1'b0);
    reset_pass();
    clocks(4);
    signal_before = done[1];
    raise_start();
    await_step(1, 5, 3, 40);
    #98;
    aim(dut.u_sequencer.PASS, "the signal pass");
    sleep(1000.0);
    release_at(40.0);
    check_lost(1, 6, signal_before);

    // Sleep in INTEGRATE keeps the frame
    begin_scenario("sleep_in_integrate");
    set_pins(16'hACE1, 1'b0);
    reset_pass();
    clocks(5);
    wakes_before  = wakes;
    signal_before = done[1];
    after_edge(40.0);
    aim(dut.u_sequencer.INTEGRATE, "INTEGRATE");
    sleep(1000.0);
    release_at(70.0);
    quiet(20, "release in INTEGRATE");
    signal_pass();
    clocks(4);
    check(SEQUENCE, wakes == wakes_before && done[1] == signal_before + 1,
          "no signal pass of the same frame after the sleep in INTEGRATE");

    foreach (offsets[i]) begin
      begin_scenario($sformatf("start_with_power_down_in_integrate_release_%0.0f", offsets[i]));
      set_pins(16'h3C5A, 1'b1);
      reset_pass();
      clocks(5);
      wakes_before  = wakes;
      signal_before = done[1];
      after_edge(40.0);
      aim(dut.u_sequencer.INTEGRATE, "INTEGRATE");
      power_down = 1'b1;
      start      = 1'b1;
      #1000;
      release_at(offsets[i]);
      await_done(1, signal_before, 40);
      check_resume(wakes_before, signal_before);
      lower_start();
      clocks(4);
    end

    begin_scenario("start_during_sleep_in_integrate");
    set_pins(16'hFFFF, 1'b0);
    reset_pass();
    clocks(5);
    wakes_before  = wakes;
    signal_before = done[1];
    after_edge(40.0);
    sleep(300.0);
    start = 1'b1;
    #700;
    release_at(30.0);
    await_done(1, signal_before, 40);
    check_resume(wakes_before, signal_before);
    lower_start();
    clocks(4);

    begin_scenario("start_a_clock_before_power_down_in_integrate");
    set_pins(16'h3C5A, 1'b0);
    reset_pass();
    clocks(5);
    wakes_before  = wakes;
    signal_before = done[1];
    raise_start();
    after_edge(20.0);
    aim(dut.u_sequencer.INTEGRATE, "INTEGRATE");
    sleep(1000.0);
    release_at(40.0);
    await_done(1, signal_before, 40);
    check_resume(wakes_before, signal_before);
    lower_start();
    clocks(4);

    // Sleep in RESUME: RESUME again, then the signal pass
    begin_scenario("sleep_in_resume");
    set_pins(16'hACE1, 1'b1);
    reset_pass();
    clocks(5);
    wakes_before  = wakes;
    signal_before = done[1];
    after_edge(40.0);
    power_down = 1'b1;
    start      = 1'b1;
    #1000;
    release_at(30.0);
    clocks(2);
    after_edge(20.0);
    aim(dut.u_sequencer.RESUME, "RESUME");
    sleep(1000.0);
    release_at(30.0);
    await_done(1, signal_before, 40);
    check_resume(wakes_before, signal_before);
    lower_start();
    clocks(4);

    begin_scenario("pulse_in_resume");
    set_pins(16'h3C5A, 1'b0);
    reset_pass();
    clocks(5);
    wakes_before  = wakes;
    signal_before = done[1];
    after_edge(40.0);
    power_down = 1'b1;
    start      = 1'b1;
    #1000;
    release_at(30.0);
    clocks(2);
    after_edge(20.0);
    aim(dut.u_sequencer.RESUME, "RESUME");
    pulse(30.0);
    await_done(1, signal_before, 40);
    check_resume(wakes_before, signal_before);
    lower_start();
    clocks(4);

    // Pulses shorter than a clock inside a transfer
    begin_scenario("pulse_in_first_transfer_clock_high");
    set_pins(16'hACE1, 1'b1);
    reset_before = done[0];
    raise_start();
    await_step(0, 0, 1, 40);
    after_edge(20.0);
    aim(dut.u_sequencer.PASS, "a transfer");
    pulse(20.0);
    check_lost(0, 0, reset_before);

    begin_scenario("pulse_in_sample");
    set_pins(16'hFFFF, 1'b0);
    reset_before = done[0];
    raise_start();
    await_step(0, 4, 1, 40);
    #38;
    aim(dut.u_sequencer.PASS, "a sample");
    pulse(20.0);
    check_lost(0, 4, reset_before);

    begin_scenario("pulse_in_last_reset_transfer_clock_low");
    set_pins(16'h3C5A, 1'b0);
    reset_before = done[0];
    raise_start();
    await_step(0, 7, 1, 40);
    after_edge(80.0);
    aim(dut.u_sequencer.PASS, "a transfer");
    pulse(30.0);
    check_lost(0, 7, reset_before);

    begin_scenario("pulse_in_signal_transfer_clock_low");
    set_pins(16'hFFFF, 1'b1);
    reset_pass();
    clocks(4);
    signal_before = done[1];
    raise_start();
    await_step(1, 3, 1, 40);
    after_edge(70.0);
    aim(dut.u_sequencer.PASS, "a transfer");
    pulse(50.0);
    check_lost(1, 3, signal_before);

    begin_scenario("pulse_in_signal_hold_after_valid");
    set_pins(16'h0000, 1'b0);
    reset_pass();
    clocks(4);
    signal_before = done[1];
    raise_start();
    await_step(1, 6, 3, 40);
    #98;
    aim(dut.u_sequencer.PASS, "a hold");
    pulse(15.0);
    check_lost(1, 7, signal_before);

    // Pulses during valid: valid falls with the pin, once
    begin_scenario("pulse_during_valid");
    set_pins(16'hACE1, 1'b0);
    reset_before = done[0];
    cut_before   = cut_valids;
    raise_start();
    await_step(0, 2, 3, 40);
    #8;
    aim(dut.u_sequencer.PASS, "valid");
    check(GATING, valid === 1'b1, "valid low where the pulse was meant to meet it");
    pulse(20.0);
    check(SEQUENCE, cut_valids == cut_before + 1, "valid did not fall with the pulse");
    check_lost(0, 2, reset_before);

    begin_scenario("pulse_during_last_reset_valid");
    set_pins(16'h3C5A, 1'b1);
    reset_before = done[0];
    cut_before   = cut_valids;
    raise_start();
    await_step(0, 7, 3, 40);
    #8;
    check(GATING, valid === 1'b1, "valid low where the pulse was meant to meet it");
    pulse(20.0);
    check(SEQUENCE, cut_valids == cut_before + 1, "valid did not fall with the pulse");
    check_lost(0, 7, reset_before);

    // rst_n in each state, then a whole frame
    begin_scenario("reset_in_idle");
    after_edge(30.0);
    aim(dut.u_sequencer.IDLE, "IDLE");
    rst_n = 1'b0;
    after_edge(30.0);
    rst_n = 1'b1;
    quiet(10, "reset in IDLE");
    whole_frame(16'hACE1, 1'b1);

    begin_scenario("reset_in_wake");
    wakes_before = wakes;
    set_pins(16'h3C5A, 1'b0);
    raise_start();
    await_wake(wakes_before, 10);
    #28;
    aim(dut.u_sequencer.WAKE, "WAKE");
    rst_n = 1'b0;
    lower_start();
    after_edge(30.0);
    rst_n = 1'b1;
    quiet(10, "reset in WAKE");
    whole_frame(16'h3C5A, 1'b0);

    begin_scenario("reset_in_reset_pass");
    set_pins(16'hFFFF, 1'b1);
    raise_start();
    await_step(0, 4, 2, 40);
    #28;
    aim(dut.u_sequencer.PASS, "the reset pass");
    rst_n = 1'b0;
    lower_start();
    after_edge(30.0);
    rst_n = 1'b1;
    quiet(10, "reset in the reset pass");
    whole_frame(16'hFFFF, 1'b1);

    begin_scenario("reset_during_valid");
    set_pins(16'hACE1, 1'b0);
    raise_start();
    await_step(0, 5, 3, 40);
    #18;
    check(GATING, valid === 1'b1, "valid low where the reset was meant to meet it");
    rst_n = 1'b0;
    lower_start();
    after_edge(30.0);
    rst_n = 1'b1;
    quiet(10, "reset during valid");
    whole_frame(16'hACE1, 1'b0);

    begin_scenario("reset_in_integrate");
    set_pins(16'h3C5A, 1'b1);
    reset_pass();
    clocks(4);
    after_edge(30.0);
    aim(dut.u_sequencer.INTEGRATE, "INTEGRATE");
    rst_n = 1'b0;
    after_edge(30.0);
    rst_n = 1'b1;
    quiet(10, "reset in INTEGRATE");
    whole_frame(16'h3C5A, 1'b1);

    begin_scenario("reset_in_resume");
    set_pins(16'hFFFF, 1'b0);
    reset_pass();
    clocks(5);
    after_edge(40.0);
    power_down = 1'b1;
    start      = 1'b1;
    #1000;
    release_at(30.0);
    clocks(2);
    after_edge(30.0);
    aim(dut.u_sequencer.RESUME, "RESUME");
    rst_n = 1'b0;
    lower_start();
    after_edge(30.0);
    rst_n = 1'b1;
    quiet(10, "reset in RESUME");
    whole_frame(16'hFFFF, 1'b0);

    begin_scenario("reset_in_signal_pass");
    set_pins(16'h0000, 1'b1);
    reset_pass();
    clocks(4);
    raise_start();
    await_step(1, 6, 1, 40);
    #28;
    aim(dut.u_sequencer.PASS, "the signal pass");
    rst_n = 1'b0;
    lower_start();
    after_edge(30.0);
    rst_n = 1'b1;
    quiet(10, "reset in the signal pass");
    whole_frame(16'h0000, 1'b1);

    begin_scenario("reset_asleep");
    set_pins(16'hACE1, 1'b1);
    reset_pass();
    clocks(4);
    after_edge(40.0);
    sleep(300.0);
    rst_n = 1'b0;
    #300;
    rst_n = 1'b1;
    #400;
    release_at(30.0);
    quiet(10, "reset asleep");
    whole_frame(16'hACE1, 1'b1);

    // Reset released asleep with start raised asleep: the wake row from the release of
    // power_down at its latest and earliest phases, 0.5 ns after and 1 ns before a rising edge
    phases = '{0.5, PERIOD - 1.0};
    foreach (phases[i]) begin
      begin_scenario($sformatf("reset_and_start_asleep_release_%0.1f", phases[i]));
      set_pins(16'h3C5A, 1'b1);
      wakes_before = wakes;
      reset_before = done[0];
      after_edge(40.0);
      sleep(300.0);
      rst_n = 1'b0;
      gated_before = gated_edges_asleep;
      #300;
      check(GATING, gated_edges_asleep == gated_before,
            $sformatf("%0d gated edges asleep while rst_n was low", gated_edges_asleep - gated_before));
      rst_n = 1'b1;
      #300;
      start = 1'b1;
      #400;
      check(GATING, gated_edges_asleep == gated_before + 2,
            $sformatf("%0d gated edges asleep after rst_n rose, the synchronizer's 2 expected",
                      gated_edges_asleep - gated_before));
      release_at(phases[i]);
      finish_woken_frame(wakes_before, reset_before, 1000.0);
    end

    begin_scenario("end");
    report();
    $finish(0);
  end

endmodule
