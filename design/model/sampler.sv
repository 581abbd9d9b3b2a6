// Sampling switch and top-plate charge of one side

`timescale 1ns/1ps

module sampler #(
  parameter int STREAM = 1
) (
  input  real  vin,
  input  logic track,
  input  real  dac,
  output real  charge
);

  import model_support::*;

  real tau_lo;
  real tau_mid;
  real tau_hi;
  real noise_v;
  longint unsigned key;
  longint unsigned draws = 0;

  real  input_held = 0.0;
  real  dac_held = 0.0;
  real  last_time = 0.0;
  logic tracking = 1'b0;

  initial begin
    real capacitance;
    tau_lo = parameter_real("tau_track_lo_ns");
    tau_mid = parameter_real("tau_track_mid_ns");
    tau_hi = parameter_real("tau_track_hi_ns");
    capacitance = parameter_real("c_par_ff");
    for (int k = 1; k <= 9; k++) capacitance = capacitance + parameter_real($sformatf("c_bit%0d_ff", k));
    noise_v = $sqrt(BOLTZMANN * (parameter_real("temp_c") + 273.15) / (capacitance * 1e-15));
    key = stream_key(run_seed(), STREAM);
    charge = 0.5;
  end

  // Tracking time constant, the parabola through the three given inputs.
  // Keep it above the smallest of them, which a strongly bowed set would
  // undershoot between the points.
  function automatic real tau(input real v);
    real x;
    real value;
    real smallest;
    x = 2.0 * (v < 0.0 ? 0.0 : v > 1.0 ? 1.0 : v) - 1.0;
    value = tau_mid + 0.5 * (tau_hi - tau_lo) * x + (0.5 * (tau_hi + tau_lo) - tau_mid) * x * x;
    smallest = tau_lo < tau_mid ? tau_lo : tau_mid;
    if (tau_hi < smallest) smallest = tau_hi;
    return value < smallest ? smallest : value;
  endfunction

  // Follow the input since the last event: the top plate (charge + dac)
  // settles toward vin with the time constant of the held input
  task automatic follow();
    real target;
    target = input_held - dac_held;
    charge = target + (charge - target) * $exp(-($realtime - last_time) / tau(input_held));
  endtask

  // Track while track is high, and add the kT/C draw at the sampling edge
  always @(vin or dac or track) begin
    if (tracking) follow();
    if (tracking && track !== 1'b1) begin
      charge = charge + noise_v * gaussian(key, draws);
      draws = draws + 1;
    end
    tracking = track === 1'b1;
    input_held = vin;
    dac_held = dac;
    last_time = $realtime;
  end

endmodule
