`timescale 1ns / 1ps

// Real-number model of the lucentblock readout, driven by the sequencer's pins. Each line falls
// from its reset level with the charge its photocurrent has taken off the diode. As sample ends,
// every selected branch adds a charge that is a polynomial in its line's distance from vref, and
// in transfer the output moves to the held value at the OTA's slew rate and time constant. Every
// parameter comes from block runs at one corner (measure.model).
module lucentblock_model #(
    // pixel: line = LINE_RESET - CONVERSION q - CONVERSION_SQUARE q^2, q in fC, with q taken
    // LINE_LAG ns late for the follower's lag
    parameter real LINE_RESET        = 1.03,
    parameter real CONVERSION        = 0.042,
    parameter real CONVERSION_SQUARE = 0.0,
    parameter real LINE_LAG          = 9.0,

    // reference: vref = VREF + (VREF_ASLEEP - VREF) exp(-t / TAU_WAKE) after bias_en rises
    parameter real VREF        = 0.9,
    parameter real VREF_ASLEEP = 0.9,
    parameter real TAU_WAKE    = 50.0,

    // held value: V0 + PEDESTAL n + sum over the n selected lines of (GAIN d + SQUARE d^2 + CUBE d^3)
    // + UNSELECTED times the sum of d over the others, with d = line - vref
    parameter real V0_HIGH         = 1.0,
    parameter real UNSELECTED_HIGH = 0.0,
    parameter real PEDESTAL_HIGH   = 0.0,
    parameter real GAIN_HIGH     = 0.0625,
    parameter real SQUARE_HIGH   = 0.0,
    parameter real CUBE_HIGH     = 0.0,
    parameter real V0_LOW          = 1.0,
    parameter real UNSELECTED_LOW  = 0.0,
    parameter real PEDESTAL_LOW    = 0.0,
    parameter real GAIN_LOW      = 0.125,
    parameter real SQUARE_LOW    = 0.0,
    parameter real CUBE_LOW      = 0.0,

    // output in sample (Cf shorted), and asleep
    parameter real SAMPLE_HIGH = 0.9,
    parameter real SAMPLE_LOW  = 0.9,
    parameter real ASLEEP      = 0.0,

    // settling: first order, slew limited (ns, V/ns)
    parameter real TAU_HIGH  = 5.0,
    parameter real SLEW_HIGH = 0.1,
    parameter real TAU_LOW   = 5.0,
    parameter real SLEW_LOW  = 0.1,

    // sampled noise of one held value, V rms; NOISE_ON = 0 for a noiseless run
    parameter real    NOISE_HIGH = 0.0,
    parameter real    NOISE_LOW  = 0.0,
    parameter integer NOISE_ON   = 0,
    parameter integer NOISE_SEED = 1,

    // time steps of the lines and of the output, ns
    parameter real LINE_STEP = 1.0,
    parameter real STEP      = 0.25
) (
    input  logic        bias_en,
    input  logic        pixel_reset,
    input  logic        sample,
    input  logic        transfer,
    input  logic        range_q,
    input  logic [15:0] select,
    input  real         iphoto [16],
    output real         line [16],
    output real         vout
);

  localparam int PIXELS = 16;

  real    charge [PIXELS];  // fC taken off each diode since its reset
  real    vref;
  real    held, target;
  real    decay_high, decay_low;
  integer seed = NOISE_SEED;
  realtime awake_since = 0.0;

  function automatic real line_level(real q);
    return LINE_RESET - CONVERSION * q - CONVERSION_SQUARE * q * q;
  endfunction

  function automatic real branch_charge(logic high, real d);
    if (high) return GAIN_HIGH * d + SQUARE_HIGH * d * d + CUBE_HIGH * d * d * d;
    return GAIN_LOW * d + SQUARE_LOW * d * d + CUBE_LOW * d * d * d;
  endfunction

  function automatic real normal();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  initial begin
    foreach (charge[i]) charge[i] = 0.0;
    decay_high = $exp(-STEP / TAU_HIGH);
    decay_low  = $exp(-STEP / TAU_LOW);
    held = ASLEEP;
    vout = ASLEEP;
  end

  always @(posedge bias_en) awake_since = $realtime;

  // Pixels, stepped in time
  always begin
    #(LINE_STEP);
    for (int i = 0; i < PIXELS; i++) begin
      if (pixel_reset) charge[i] = 0.0;
      else charge[i] += iphoto[i] * LINE_STEP * 1.0e6;  // A ns in fC
      line[i] = line_level(charge[i] - iphoto[i] * LINE_LAG * 1.0e6);
    end
  end

  // Held value, taken as sample ends
  always @(negedge sample) begin
    if (bias_en) vref = VREF + (VREF_ASLEEP - VREF) * $exp(-($realtime - awake_since) / TAU_WAKE);
    else vref = VREF_ASLEEP;
    held = range_q ? V0_HIGH : V0_LOW;
    for (int i = 0; i < PIXELS; i++)
      if (select[i]) held += (range_q ? PEDESTAL_HIGH : PEDESTAL_LOW) + branch_charge(range_q, line[i] - vref);
      else held += (range_q ? UNSELECTED_HIGH : UNSELECTED_LOW) * (line[i] - vref);
    if (NOISE_ON != 0) held += (range_q ? NOISE_HIGH : NOISE_LOW) * normal();
  end

  // Output: reset level in sample, the held value in transfer and hold
  always begin
    #(STEP);
    if (!bias_en) target = ASLEEP;
    else if (sample) target = range_q ? SAMPLE_HIGH : SAMPLE_LOW;
    else if (transfer) target = held;
    else target = vout;
    if (target != vout) vout = settle(vout, target, range_q);
  end

  function automatic real settle(real now, real goal, logic high);
    real step, limit;
    if (goal - now < 1.0e-9 && now - goal < 1.0e-9) return goal;
    step  = (goal - now) * (1.0 - (high ? decay_high : decay_low));
    limit = (high ? SLEW_HIGH : SLEW_LOW) * STEP;
    if (step > limit) step = limit;
    if (step < -limit) step = -limit;
    return now + step;
  endfunction

endmodule
