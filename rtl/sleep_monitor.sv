`timescale 1ns / 1ps

// Catches every rise of power_down, however short, and hands it to the sequencer as a
// one-clock sleep_event from the second clock edge after the rise. The flag is set by the pin
// itself, so it works while the clock is gated. guard stays high from the rise until one clock
// after the sequencer has acted, and blocks valid and busy.
module sleep_monitor (
    input  logic clk,
    input  logic rst_n,
    input  logic power_down,
    output logic sleep_event,
    output logic guard
);

  logic flag, captured, held;

  // Set by the pin, cleared once captured. The reset clears it on a clock edge because Yosys's
  // SystemVerilog reader takes no flip-flop with both an asynchronous set and reset.
  always_ff @(posedge clk or posedge power_down)
    if (power_down)               flag <= 1'b1;
    else if (!rst_n || captured)  flag <= 1'b0;

  // captured is high for one clock per catch. A rise after the flag is cleared sets it again
  // and is caught as a new event, while one between capture and clear has already ended and
  // merges with the event in flight. captured has a whole clock to settle before its several
  // loads sample it.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      captured    <= 1'b0;
      sleep_event <= 1'b0;
    end else begin
      captured    <= flag && !captured;
      sleep_event <= captured;
    end

  // held rises before the flag clears and falls a clock after the sequencer acts, so guard
  // has no gap and busy falls cleanly
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) held <= 1'b0;
    else        held <= flag || captured || sleep_event;

  assign guard = power_down || flag || held;

endmodule
