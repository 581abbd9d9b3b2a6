// Comparator with its trim and banks

`timescale 1ns/1ps

module comparator #(
  parameter int STREAM = 3
) (
  input  real        inp,
  input  real        inn,
  input  logic       clk,
  input  logic [4:0] trim,
  input  logic [3:0] level,
  output logic       outp,
  output logic       outn
);

  import model_support::*;

  real offset16;
  real trim_step;
  real noise;
  real tdec [1:5];
  real tregen [1:5];
  real reset_time;
  longint unsigned key;
  longint unsigned draws = 0;

  initial begin
    offset16 = 1e-3 * parameter_real("offset16_mv");
    trim_step = 1e-3 * parameter_real("trim_step_mv");
    noise = 1e-3 * parameter_real("noise_mv");
    reset_time = parameter_real("cmp_reset_ns");
    for (int n = 1; n <= 5; n++) begin
      tdec[n] = level_parameter("tdec", n, "ns");
      tregen[n] = level_parameter("tregen", n, "ns");
    end
    key = stream_key(run_seed(), STREAM);
    outp = 1'b0;
    outn = 1'b0;
  end

  // Last decision, kept for the testbench
  real    overdrive = 0.0;
  real    decision_time = 0.0;
  logic   decision = 1'b0;
  integer clock_rises = 0;
  integer decision_due = 0;

  // Decide on the top plates at the clock edge: the offset at the trim code
  // and one noise draw against the differential input, and the decision
  // time from the regeneration law of the level
  always @(posedge clk) begin
    int n;
    real magnitude;
    n = level_number(level);
    overdrive = inp - inn - (offset16 + (real'(trim) - 16.0) * trim_step) + noise * gaussian(key, draws);
    draws = draws + 1;
    decision = overdrive > 0.0;
    magnitude = overdrive < 0.0 ? -overdrive : overdrive;
    if (magnitude < 1e-6) magnitude = 1e-6;
    decision_time = tdec[n] - tregen[n] * $ln(magnitude / 1e-3);
    if (decision_time < DECISION_FLOOR_NS) decision_time = DECISION_FLOOR_NS;
    clock_rises = clock_rises + 1;
    decision_due <= #(decision_time) clock_rises;
  end

  // Raise one output once the decision is due, unless the clock fell first
  always @(decision_due)
    if (clk === 1'b1 && decision_due == clock_rises) begin
      outp = decision;
      outn = !decision;
    end

  // Reset both outputs after the clock falls
  always @(negedge clk) begin
    outp <= #(reset_time) 1'b0;
    outn <= #(reset_time) 1'b0;
  end

endmodule
