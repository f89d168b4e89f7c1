// Behavioural model of the analog channel

`timescale 1ns / 10ps

module channel_model #(
  parameter real RISE_NS = 3.0,
  parameter real FALL_NS = 12.0,
  parameter real STEP_NS = 0.5
) (
  input  logic [5:0] thr,
  output logic       comp
);

  // Scale the difference of exponentials to a peak of one photoelectron
  localparam real PEAK_NS = $ln(FALL_NS / RISE_NS) * FALL_NS * RISE_NS / (FALL_NS - RISE_NS);
  localparam real SCALE = 1.0 / ($exp(-PEAK_NS / FALL_NS) - $exp(-PEAK_NS / RISE_NS));
  localparam real FALL_DECAY = $exp(-STEP_NS / FALL_NS);
  localparam real RISE_DECAY = $exp(-STEP_NS / RISE_NS);

  real  slow = 0.0;
  real  fast = 0.0;
  real  level_pe = 0.0;
  real  threshold_pe;
  event kick;

  // Each code step adds 0.25 p.e. from zero
  always @(thr) threshold_pe = real'(thr) * 0.25;

  always @(level_pe or threshold_pe) comp = level_pe > threshold_pe;

  // Start one pulse of amplitude_pe photoelectrons at the comparator
  task automatic fire(input real amplitude_pe);
    slow = slow + amplitude_pe * SCALE;
    fast = fast + amplitude_pe * SCALE;
    -> kick;
  endtask

  // Step the node while a pulse is decaying, and rest once it has gone
  always begin
    if (slow == 0.0) @(kick);
    #(STEP_NS);
    slow = slow * FALL_DECAY;
    fast = fast * RISE_DECAY;
    if (slow < 1.0e-4) begin
      slow = 0.0;
      fast = 0.0;
    end
    level_pe = slow - fast;
  end

endmodule
