`timescale 1ns / 1ps

// Frame sequencing through WAKE, the reset pass, INTEGRATE, RESUME and the signal pass. A
// measurement takes three clocks (sample, transfer, hold), and measurement k of either pass
// starts 3k clocks after the pass. A sleep aborts a pass in progress and the frame is lost, but
// a pass that had not begun when the sleep began is run again after WAKE or RESUME. Outputs to
// the analog side come straight from flip-flops.
module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        sleep_event,
    input  logic        start_sync,
    input  logic        range_high,
    input  logic [15:0] seed,
    output logic        pixel_reset,
    output logic        sample,
    output logic        transfer,
    output logic        valid_ungated,
    output logic        busy_ungated,
    output logic        range_q,
    output logic [15:0] lfsr_seed,
    output logic        pass,
    output logic [2:0]  index,
    output logic        lfsr_load,
    output logic        lfsr_step
);

  typedef enum logic [2:0] {
    IDLE      = 3'd0,
    WAKE      = 3'd1,
    PASS      = 3'd2,
    INTEGRATE = 3'd3,
    RESUME    = 3'd4
  } state_t;

  state_t     state, state_next;
  logic [1:0] phase, phase_next;
  logic [2:0] index_next;
  logic       pass_next;
  logic       request, request_next;
  logic       start_last, hold, hold_late;
  logic [15:0] seed_q;

  // Start requests
  wire start_edge = start_sync && !start_last;
  wire running    = state == WAKE || state == PASS;
  wire wanted     = request || (start_edge && !running);

  wire frame_start;

  // A sleep event seen in the first two clocks of a pass was caught before the pass began
  wire early = index == 3'd0 && phase != 2'd2;

  // Next state
  always_comb begin
    state_next   = state;
    phase_next   = phase;
    index_next   = index;
    pass_next    = pass;
    request_next = wanted;

    case (state)
      IDLE:
        if (!sleep_event && wanted) begin
          state_next = WAKE;
          phase_next = 2'd0;
        end

      WAKE:
        if (sleep_event) begin
          state_next = IDLE;
        end else begin
          state_next = PASS;
          phase_next = 2'd0;
          index_next = 3'd0;
          pass_next  = 1'b0;
        end

      PASS:
        if (sleep_event) begin
          if (pass && early) state_next = RESUME;
          else               state_next = IDLE;
          phase_next = 2'd0;
          if (!early) request_next = 1'b0;
        end else if (phase == 2'd2) begin
          phase_next = 2'd0;
          if (index != 3'd7) index_next = index + 3'd1;
          else if (pass)     state_next = IDLE;
          else               state_next = INTEGRATE;
        end else begin
          phase_next = phase + 2'd1;
          if (index == 3'd0 && phase == 2'd1) request_next = 1'b0;
        end

      // phase counts the first two clocks after the reset pass and then stays at 2. A sleep
      // event in those clocks began while the pass still ran, so the frame is lost.
      INTEGRATE:
        if (sleep_event) begin
          phase_next = 2'd0;
          if (phase == 2'd2) begin
            state_next = RESUME;
          end else begin
            state_next   = IDLE;
            request_next = 1'b0;
          end
        end else if (wanted) begin
          state_next = PASS;
          phase_next = 2'd0;
          index_next = 3'd0;
          pass_next  = 1'b1;
        end else if (phase != 2'd2) begin
          phase_next = phase + 2'd1;
        end

      RESUME:
        if (sleep_event) begin
          phase_next = 2'd0;
        end else if (phase == 2'd1) begin
          if (wanted) begin
            state_next = PASS;
            phase_next = 2'd0;
            index_next = 3'd0;
            pass_next  = 1'b1;
          end else begin
            state_next = INTEGRATE;
            phase_next = 2'd2;
          end
        end else begin
          phase_next = phase + 2'd1;
        end

      default: begin
        state_next   = IDLE;
        phase_next   = 2'd0;
        request_next = 1'b0;
      end
    endcase
  end

  // State and outputs
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      phase       <= 2'd0;
      index       <= 3'd0;
      pass        <= 1'b0;
      request     <= 1'b0;
      start_last  <= 1'b0;
      pixel_reset <= 1'b0;
      sample      <= 1'b0;
      transfer    <= 1'b0;
      hold        <= 1'b0;
      busy_ungated  <= 1'b0;
    end else begin
      state       <= state_next;
      phase       <= phase_next;
      index       <= index_next;
      pass        <= pass_next;
      request     <= request_next;
      start_last  <= start_sync;
      pixel_reset <= state_next == WAKE;
      sample      <= state_next == PASS && phase_next == 2'd0;
      transfer    <= state_next == PASS && phase_next != 2'd0;
      hold        <= state_next == PASS && phase_next == 2'd2;
      busy_ungated  <= state_next == WAKE || state_next == PASS;
    end

  // Frame settings
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      range_q <= 1'b0;
      seed_q  <= '0;
    end else if (frame_start) begin
      range_q <= range_high;
      seed_q  <= seed;
    end

  // valid ends on the falling edge in mid-hold
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) hold_late <= 1'b0;
    else        hold_late <= hold;

  assign valid_ungated = hold && !hold_late;

  // Row 0 is loaded on entering WAKE, INTEGRATE or RESUME, so it is ready a clock before
  // cycle 0 of either pass. WAKE takes the seed straight from the pins, as it latches them.
  // The next row is stepped in at the start of hold, a whole clock after sample falls: a
  // select change on that edge would race phi1e in the branches.
  assign frame_start = state == IDLE && state_next == WAKE;
  assign lfsr_seed = frame_start ? seed : seed_q;
  assign lfsr_load = frame_start || state_next == INTEGRATE || state_next == RESUME;
  assign lfsr_step = state == PASS && phase == 2'd1 && !sleep_event;

endmodule
