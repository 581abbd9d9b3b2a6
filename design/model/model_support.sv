// Support of the bresar model

`timescale 1ns/1ps

package model_support;

  // Values held fixed in the model
  localparam real DECISION_FLOOR_NS = 0.01;
  localparam real DELAY_CELL_NS = 0.5;
  localparam real BOLTZMANN = 1.380649e-23;

  // Read one parameter, failing when it is absent or does not parse
  function automatic string parameter_text(input string name);
    string text;
    if (!$value$plusargs({name, "=%s"}, text)) $fatal(1, "model parameter %s is missing", name);
    return text;
  endfunction

  function automatic real parameter_real(input string name);
    real value;
    if ($sscanf(parameter_text(name), "%f", value) != 1)
      $fatal(1, "model parameter %s does not parse as a number", name);
    return value;
  endfunction

  function automatic int parameter_int(input string name);
    int value;
    if ($sscanf(parameter_text(name), "%d", value) != 1)
      $fatal(1, "model parameter %s does not parse as a whole number", name);
    return value;
  endfunction

  function automatic real level_parameter(input string prefix, input int level, input string unit);
    return parameter_real($sformatf("%s_L%0d_%s", prefix, level, unit));
  endfunction

  // Check that every parameter of the file is given, each as a plusarg of its own name
  function automatic int check_parameters();
    string text;
    if (!$value$plusargs("corner=%s", text)) $fatal(1, "model parameter corner is missing");
    void'(parameter_real("vdd_v"));
    void'(parameter_real("vref_v"));
    void'(parameter_real("temp_c"));
    void'(parameter_real("trim_code"));
    void'(parameter_real("tau_track_lo_ns"));
    void'(parameter_real("tau_track_mid_ns"));
    void'(parameter_real("tau_track_hi_ns"));
    void'(parameter_real("hold_ns"));
    for (int k = 1; k <= 9; k++) void'(parameter_real($sformatf("c_bit%0d_ff", k)));
    void'(parameter_real("c_par_ff"));
    void'(parameter_real("offset16_mv"));
    void'(parameter_real("trim_step_mv"));
    void'(parameter_real("noise_mv"));
    for (int level = 1; level <= 5; level++) begin
      void'(level_parameter("tdec", level, "ns"));
      void'(level_parameter("tregen", level, "ns"));
      void'(level_parameter("settle", level, "ns"));
      void'(level_parameter("settle_fall", level, "ns"));
    end
    void'(parameter_real("cmp_reset_ns"));
    void'(parameter_real("seq_start_ns"));
    void'(parameter_real("seq_decide_ns"));
    void'(parameter_real("seq_command_ns"));
    void'(parameter_real("seq_stop_ns"));
    void'(parameter_real("seq_release_ns"));
    void'(parameter_real("seq_arm_ns"));
    void'(parameter_real("seq_eoc_ns"));
    void'(parameter_real("td_ns"));
    return 51;
  endfunction

  // Seed of the run's random draws
  function automatic longint unsigned run_seed();
    longint unsigned seed;
    if ($sscanf(parameter_text("seed"), "%d", seed) != 1) $fatal(1, "the seed does not parse as a number");
    return seed;
  endfunction

  // Level number 1 to 5 of a thermometer code
  function automatic int level_number(input logic [3:0] code);
    return 1 + (code[0] === 1'b1) + (code[1] === 1'b1) + (code[2] === 1'b1) + (code[3] === 1'b1);
  endfunction

  // Counter-based Gaussian draws: key selects the stream, index the draw
  function automatic longint unsigned mix(input longint unsigned x);
    x = (x ^ (x >> 30)) * 64'hBF58476D1CE4E5B9;
    x = (x ^ (x >> 27)) * 64'h94D049BB133111EB;
    return x ^ (x >> 31);
  endfunction

  function automatic longint unsigned stream_key(input longint unsigned seed, input int stream);
    return mix(mix(seed + 64'h9E3779B97F4A7C15) ^ longint'(stream));
  endfunction

  function automatic real uniform(input longint unsigned key);
    return (real'(mix(key) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian(input longint unsigned key, input longint unsigned index);
    longint unsigned draw;
    draw = key + index * 64'h9E3779B97F4A7C15;
    return $sqrt(-2.0 * $ln(uniform(draw))) * $cos(6.283185307179586 * uniform(draw ^ 64'hD1B54A32D192ED03));
  endfunction

endpackage
