// Self-checking testbench of sar_control around the bresar model

`timescale 1ns/1ps

module logic_tb;

  import model_support::*;

  localparam real HIGH_TIME = 30.0;
  localparam real LOW_TIME = 70.0;
  localparam real TOLERANCE = 0.05;
  localparam integer UPDATE_CELLS = 8;
  localparam real UPDATE_DELAY = UPDATE_CELLS * DELAY_CELL_NS;
  localparam integer MAX_CONVERSIONS = 256;
  localparam real DEOC_MARGIN = 2.0;

  logic       ck_sam = 1'b1;
  logic       en = 1'bx;
  logic [4:0] trim;
  real        vinp = 0.5;
  real        vinn = 0.5;
  wire  [9:0] dout;
  wire        eoc;
  wire        late;
  wire  [3:0] level;

  bresar_model dut (.vinp(vinp), .vinn(vinn), .ck_sam(ck_sam), .en(en), .trim(trim),
                    .dout(dout), .eoc(eoc), .late(late), .level(level));

  // Nets between the sequencer and the analog blocks
  wire       cmp_p = dut.cmp_p;
  wire       cmp_n = dut.cmp_n;
  wire       deoc = dut.deoc;
  wire       cmp_clk = dut.cmp_clk;
  wire       track = dut.track;
  wire       dac_fire = dut.dac_fire;
  wire [9:1] cmd_p_hi = dut.cmd_p_hi;
  wire [9:1] cmd_p_lo = dut.cmd_p_lo;
  wire [9:1] cmd_n_hi = dut.cmd_n_hi;
  wire [9:1] cmd_n_lo = dut.cmd_n_lo;

  // Parameters of the model that the checks use
  real hold;
  real vref;
  real offset;
  real lsb;
  real settle_ns [1:5];
  real settle_fall_ns [1:5];
  real tdec_ns [1:5];
  real tregen_ns [1:5];
  real reset_ns;
  real start_ns;
  real decide_ns;
  real command_ns;
  real stop_ns;
  real release_ns;
  real arm_ns;
  real eoc_ns;

  initial begin
    real c_total;
    trim = 5'(parameter_int("trim_code"));
    hold = parameter_real("hold_ns");
    vref = parameter_real("vref_v");
    offset = 1e-3 * (parameter_real("offset16_mv")
                     + (parameter_int("trim_code") - 16) * parameter_real("trim_step_mv"));
    c_total = parameter_real("c_par_ff");
    for (int k = 1; k <= 9; k++) c_total = c_total + parameter_real($sformatf("c_bit%0d_ff", k));
    lsb = vref * parameter_real("c_bit1_ff") / c_total;
    for (int n = 1; n <= 5; n++) begin
      settle_ns[n] = level_parameter("settle", n, "ns");
      settle_fall_ns[n] = level_parameter("settle_fall", n, "ns");
      tdec_ns[n] = level_parameter("tdec", n, "ns");
      tregen_ns[n] = level_parameter("tregen", n, "ns");
    end
    reset_ns = parameter_real("cmp_reset_ns");
    start_ns = parameter_real("seq_start_ns");
    decide_ns = parameter_real("seq_decide_ns");
    command_ns = parameter_real("seq_command_ns");
    stop_ns = parameter_real("seq_stop_ns");
    release_ns = parameter_real("seq_release_ns");
    arm_ns = parameter_real("seq_arm_ns");
    eoc_ns = parameter_real("seq_eoc_ns");
  end

  integer failures = 0;
  integer unknown_outputs = 0;
  integer checks = 0;

  task automatic fail(input string message);
    failures = failures + 1;
    if (failures <= 40) $display("FAIL at %0.3f ns: %s", $realtime, message);
  endtask

  task automatic expect_true(input logic condition, input string message);
    checks = checks + 1;
    if (condition !== 1'b1) fail(message);
  endtask

  genvar i;

  // Sampling clock, 30 ns high and 70 ns low
  realtime last_rise = -1.0;
  realtime last_fall = -1.0;
  realtime reset_time = -1.0;

  always begin
    #HIGH_TIME ck_sam = 1'b0;
    last_fall = $realtime;
    #LOW_TIME ck_sam = 1'b1;
    last_rise = $realtime;
  end

  always @(negedge en) reset_time = $realtime;

  // Input in LSB of the model's DAC, 512 at zero differential input, put
  // on the pins with the comparator offset added. The bench's parameter set
  // has binary bit capacitances, so the ideal code is the input's whole part.
  real vin = 512.5;

  always @(vin) begin
    vinp = 0.5 + 0.5 * ((vin - 512.0) * lsb + offset);
    vinn = 0.5 - 0.5 * ((vin - 512.0) * lsb + offset);
  end

  function automatic integer ideal_code(input real value);
    return value < 0.0 ? 0 : value >= 1024.0 ? 1023 : $rtoi(value);
  endfunction

  // Comparator speed, from the parameter file or set by a case
  task automatic set_comparator(input real decision, input real regeneration);
    for (int n = 1; n <= 5; n++) begin
      dut.comparator_core.tdec[n] = decision < 0.0 ? tdec_ns[n] : decision;
      dut.comparator_core.tregen[n] = regeneration < 0.0 ? tregen_ns[n] : regeneration;
    end
  endtask

  // Bounds of the conversion time at a level, from the model's equations:
  // ten decisions between 2 V and 1 uV of input and nine settle cycles, each
  // with the sequencer's delays around the replica's two edges
  function automatic real conversion_time(input integer number, input logic longest);
    real decision;
    real floor;
    real cycle;
    decision = dut.comparator_core.tdec[number];
    floor = decision - dut.comparator_core.tregen[number] * $ln(2000.0);
    if (longest) decision = decision + dut.comparator_core.tregen[number] * $ln(1000.0);
    else decision = floor < DECISION_FLOOR_NS ? DECISION_FLOOR_NS : floor;
    cycle = decide_ns + settle_ns[number] + stop_ns + reset_ns + release_ns + settle_fall_ns[number] + arm_ns;
    return hold + start_ns + 10.0 * decision + 9.0 * cycle + eoc_ns;
  endfunction

  // Forced deoc for the edge-race case
  logic deoc_forced = 1'b0;

  // Reference model of the level loop, kept as level numbers 1 to 5
  integer model_level = 3;
  integer model_before = 3;
  logic   model_enabled = 1'b0;
  integer model_samples = 0;
  logic   model_late = 1'b0;
  integer model_verdicts [0:2];
  logic   model_locked = 1'b0;
  integer model_pair = 0;
  integer model_upper_strikes = 0;
  integer model_lower_strikes = 0;
  logic   model_valid = 1'b1;

  function automatic logic [3:0] level_code(input integer number);
    return 4'((1 << (number - 1)) - 1);
  endfunction

  function automatic integer level_number(input logic [3:0] code);
    return 1 + code[0] + code[1] + code[2] + code[3];
  endfunction

  task automatic model_reset();
    model_level = 3;
    model_enabled = 1'b0;
    model_samples = 0;
    model_late = 1'b0;
    model_verdicts = '{0, 0, 0};
    model_locked = 1'b0;
    model_upper_strikes = 0;
    model_lower_strikes = 0;
  endtask

  // Step on a verdict of +1 (a late conversion in the block) or -1. Three
  // alternating verdicts lock the pair, and in the lock two successive
  // contradictions at one level of the pair move it.
  task automatic model_block(input integer verdict);
    integer target;
    if (!model_locked) begin
      model_verdicts = '{model_verdicts[1], model_verdicts[2], verdict};
      target = model_level + verdict;
      if (target < 1) target = 1;
      if (target > 5) target = 5;
      if (model_verdicts[0] != 0 && model_verdicts[1] == -model_verdicts[0] && model_verdicts[2] == -model_verdicts[1]) begin
        model_locked = 1'b1;
        model_pair = model_level < target ? model_level : target;
      end
      model_level = target;
    end else if (model_level == model_pair + 1) begin
      model_upper_strikes = verdict > 0 ? model_upper_strikes + 1 : 0;
      if (model_upper_strikes == 2) begin
        if (model_level < 5) model_level = model_level + 1;
        model_pair = model_level - 1;
        model_upper_strikes = 0;
        model_lower_strikes = 0;
      end else begin
        model_level = model_pair;
      end
    end else begin
      model_lower_strikes = verdict < 0 ? model_lower_strikes + 1 : 0;
      if (model_lower_strikes == 2) begin
        if (model_level > 1) model_level = model_level - 1;
        model_pair = model_level;
        model_upper_strikes = 0;
        model_lower_strikes = 0;
      end else begin
        model_level = model_pair + 1;
      end
    end
  endtask

  initial model_reset();

  always @(negedge ck_sam) if (en === 1'b1) model_enabled = 1'b1;

  always @(negedge en) model_reset();

  // Check the level just after the rising edge and just after its update
  always @(posedge ck_sam) if (en === 1'b1) begin
    model_before = model_level;
    if (model_enabled) begin
      model_late = model_late | (deoc !== 1'b1);
      model_samples = model_samples + 1;
      if (model_samples == 4) begin
        model_block(model_late ? 1 : -1);
        model_samples = 0;
        model_late = 1'b0;
      end
    end
    #0.2;
    if (en === 1'b1 && model_valid)
      expect_true(level === level_code(model_before),
                  $sformatf("level %b before its update, expected %b", level, level_code(model_before)));
    #(UPDATE_DELAY);
    if (en === 1'b1 && model_valid)
      expect_true(level === level_code(model_level),
                  $sformatf("level %b after its update, expected %b", level, level_code(model_level)));
  end

  // Conversion scoreboard
  integer     decisions = 0;
  integer     window_rises = 0;
  logic [9:0] decided_code = '0;
  logic [9:0] expected_code = '0;
  logic [9:0] ones_seen = '0;
  logic [9:0] zeros_seen = '0;
  integer     codes_exact = 0;
  real        converted = 512.5;
  logic       converting = 1'b0;
  realtime    ready_rise = 0.0;
  realtime    track_fall = 0.0;
  integer     conversions_checked = 0;
  wire        ready = cmp_p | cmp_n;

  always @(negedge track) track_fall = $realtime;

  always @(negedge ck_sam) begin
    converting = en;
    decisions = 0;
    window_rises = 0;
    decided_code = '0;
    converted = vin;
    expected_code = 10'(ideal_code(vin));
  end

  always @(posedge ready) if (converting) begin
    integer bit_index;
    bit_index = 9 - decisions;
    ready_rise = $realtime;
    expect_true(bit_index >= 0, "more than ten decisions in one conversion");
    if (bit_index >= 0) begin
      decided_code[bit_index] = cmp_p;
      expect_true(cmp_p !== cmp_n, $sformatf("bit %0d decided with both comparator outputs %b", bit_index, cmp_p));
    end
    decisions = decisions + 1;
    #(command_ns + 0.05);
    if (bit_index >= 1 && converting)
      expect_true(cmd_p_hi[bit_index] === !decided_code[bit_index] && cmd_n_lo[bit_index] === decided_code[bit_index] &&
                  cmd_p_lo[bit_index] === !decided_code[bit_index] && cmd_n_hi[bit_index] === decided_code[bit_index],
                  $sformatf("DAC commands of bit %0d not issued at the decision", bit_index));
  end

  // Time the comparator clock. The bench's parameter set gives unequal
  // delays to both replica edges and to the sequencer's paths, so a delay
  // applied to the wrong edge fails these checks.
  realtime clock_fall = 0.0;
  integer  clock_falls = 0;

  always @(posedge cmp_clk) begin
    real rearm;
    real expected;
    window_rises = window_rises + 1;
    expect_true(track === 1'b0 && eoc === 1'b0, "cmp_clk rose while tracking or after eoc");
    if (window_rises == 1)
      expect_true($realtime - track_fall > hold + start_ns - TOLERANCE &&
                  $realtime - track_fall < hold + start_ns + TOLERANCE,
                  $sformatf("first comparison %0.3f ns after track fell", $realtime - track_fall));
    else if (clock_falls > 0) begin
      rearm = $realtime - clock_fall;
      expected = reset_ns + release_ns + settle_fall_ns[level_number(level)] + arm_ns;
      expect_true(rearm > expected - TOLERANCE && rearm < expected + TOLERANCE,
                  $sformatf("comparator clock low for %0.3f ns at level code %b, expected %0.3f ns", rearm, level,
                            expected));
    end
  end

  always @(negedge ck_sam) clock_falls = 0;

  // The tenth decision stops the clock through the sequencer's own eoc,
  // which comes before the eoc pin by the sequencer's delay
  always @(negedge cmp_clk) if (converting && en === 1'b1 && ck_sam === 1'b0 && dut.sequencer_eoc === 1'b0) begin
    real settle;
    real expected;
    settle = $realtime - ready_rise;
    expected = decide_ns + settle_ns[level_number(level)] + stop_ns;
    expect_true(settle > expected - TOLERANCE && settle < expected + TOLERANCE,
                $sformatf("DAC settle %0.3f ns at level code %b, expected %0.3f ns", settle, level, expected));
    clock_fall = $realtime;
    clock_falls = clock_falls + 1;
  end

  always @(posedge eoc) expect_true(decisions == 10, $sformatf("eoc rose after %0d decisions", decisions));

  always @(posedge ck_sam) if (en) begin
    logic was_converting;
    integer made;
    logic [9:0] code;
    was_converting = converting;
    made = decisions;
    code = decided_code;
    converting = 1'b0;
    #0.2;
    if (!en) disable fork;
    expect_true(track === 1'b1 && dac_fire === 1'b0, "track or dac_fire do not follow ck_sam");
    expect_true(late === (was_converting && made < 10), $sformatf("late %b after %0d decisions", late, made));
    expect_true(dout === (was_converting ? code : 10'd0), $sformatf("dout %0d, decisions %0d", dout, code));
    if (was_converting && made == 10) begin
      conversions_checked = conversions_checked + 1;
      ones_seen = ones_seen | dout;
      zeros_seen = zeros_seen | ~dout;

      // Allow one code of comparator and kT/C noise at each conversion, and
      // count the exact codes over the run
      expect_true(dout + 1 >= expected_code && dout <= expected_code + 1,
                  $sformatf("code %0d for input %0.2f LSB, ideal %0d", dout, converted, expected_code));
      if (dout === expected_code) codes_exact = codes_exact + 1;
    end
    #1.3;
    expect_true(eoc === 1'b0 && cmp_clk === 1'b0 && cmd_p_hi === 9'h1ff && cmd_n_hi === 9'h1ff &&
                cmd_p_lo === 9'h0 && cmd_n_lo === 9'h0, "sequencer not reset after the rising edge");
  end

  // Glitch-free DAC commands: one change in the window, one at the reset
  integer changes_in_window [0:35];
  integer changes_total [0:35];
  wire [35:0] commands = {cmd_p_hi, cmd_p_lo, cmd_n_hi, cmd_n_lo};

  for (i = 0; i < 36; i = i + 1) begin : command_monitor
    initial begin
      changes_in_window[i] = 0;
      changes_total[i] = 0;
    end
    always @(commands[i]) if (en) changes_total[i] = changes_total[i] + 1;
    always @(posedge ck_sam) changes_in_window[i] = changes_total[i];
    always @(negedge ck_sam) begin
      if (en && $realtime - reset_time > 2.0 * (HIGH_TIME + LOW_TIME))
        expect_true(changes_in_window[i] <= 1 && changes_total[i] == 2 * changes_in_window[i],
                    $sformatf("DAC command %0d changed %0d times in the window and %0d times in all",
                              i, changes_in_window[i], changes_total[i]));
      changes_total[i] = 0;
      changes_in_window[i] = 0;
    end
  end

  // Outputs change only at the rising edge or at reset
  always @(dout or late)
    if ($realtime != last_rise && $realtime != reset_time && $realtime > 0)
      fail($sformatf("dout or late changed away from the rising edge"));

  always @(level) begin
    if ($realtime != last_rise + UPDATE_DELAY && $realtime != reset_time && $realtime > 0)
      fail($sformatf("level changed away from its update edge to %b", level));
    checks = checks + 1;
    if (!(level === 4'b0000 || level === 4'b0001 || level === 4'b0011 || level === 4'b0111 || level === 4'b1111))
      fail($sformatf("level %b is not a thermometer code", level));
  end

  // Reset state
  task automatic check_reset(input string where);
    logic [60:0] outputs;
    integer unknown;
    outputs = {cmp_clk, track, dac_fire, cmd_p_hi, cmd_p_lo, cmd_n_hi, cmd_n_lo, dout, eoc, late, level};
    unknown = 0;
    for (int b = 0; b < 61; b++) if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1) unknown = unknown + 1;
    unknown_outputs = unknown_outputs + unknown;
    expect_true(unknown == 0, $sformatf("%0d unknown outputs %s", unknown, where));
    expect_true(level === 4'b0011 && dout === 10'd0 && eoc === 1'b0 && late === 1'b0 && cmp_clk === 1'b0,
                $sformatf("outputs not in reset %s", where));
    expect_true(cmd_p_hi === 9'h1ff && cmd_n_hi === 9'h1ff && cmd_p_lo === 9'h0 && cmd_n_lo === 9'h0,
                $sformatf("DAC commands not in reset %s", where));
    expect_true(track === ck_sam && dac_fire === !ck_sam, $sformatf("track or dac_fire wrong %s", where));
  endtask

  // Input codes
  integer inputs_used = 0;
  integer seed = 12345;

  function automatic real next_input(input integer number);
    real fixed [0:11];
    fixed = '{0.5, 1023.5, 682.5, 341.5, 512.5, 511.5, 700.5, 300.5, 1.5, 1022.5, 127.5, 896.5};
    if (number < 12) return fixed[number];
    seed = (seed * 1103515245 + 12345) & 32'h7fffffff;
    return (seed % 1024) + 0.5;
  endfunction

  always @(posedge ck_sam) if (en === 1'b1) begin
    #1;
    vin = next_input(inputs_used);
    inputs_used = inputs_used + 1;
  end

  // Conversions from wake-up, each with the lowest level at which it is in time
  integer conversion = 0;
  integer need [1:MAX_CONVERSIONS];
  integer level_of [1:MAX_CONVERSIONS];

  always @(negedge en) conversion = 0;

  // Set the model's delay line at each sampling edge, so that deoc comes
  // after the rising edge when the level is below the conversion's need and
  // before it otherwise, with eoc in time either way
  always @(negedge ck_sam) if (en === 1'b1) begin
    integer number;
    conversion = conversion + 1;
    number = level_number(level);
    if (conversion <= MAX_CONVERSIONS) level_of[conversion] = number;
    if (conversion <= MAX_CONVERSIONS && number < need[conversion])
      dut.line.delay = LOW_TIME + DEOC_MARGIN - conversion_time(number, 1'b0);
    else
      dut.line.delay = LOW_TIME - DEOC_MARGIN - conversion_time(number, 1'b1);
  end

  // Draw from a fixed-seed generator of its own, apart from the input codes
  integer draw_state = 7;

  function automatic integer next_draw();
    draw_state = (draw_state * 1103515245 + 12345) & 32'h7fffffff;
    return draw_state >> 16;
  endfunction

  task automatic wait_until(input real time_ns);
    #(time_ns - $realtime);
  endtask

  // Give every conversion of blocks first to last the needed levels of pattern
  task automatic plan(input integer first, input integer last, input string pattern);
    for (int block = first; block <= last; block++)
      for (int n = 0; n < 4; n++) need[4 * block - 3 + n] = pattern[n] - 8'd48;
  endtask

  task automatic clear_plan();
    for (int n = 1; n <= MAX_CONVERSIONS; n++) need[n] = 1;
  endtask

  // Wait for the level update after a block
  task automatic wait_block(input integer block);
    wait (conversion >= 4 * block);
    @(posedge ck_sam);
    #(UPDATE_DELAY + 0.5);
  endtask

  // Compare the level of every conversion of each block with one digit of levels
  task automatic expect_blocks(input integer first, input string levels, input string what);
    integer block;
    integer expected;
    integer seen [0:3];
    for (int b = 0; b < levels.len(); b++) begin
      block = first + b;
      expected = levels[b] - 8'd48;
      for (int n = 0; n < 4; n++) seen[n] = level_of[4 * block - 3 + n];
      expect_true(seen[0] == expected && seen[1] == expected && seen[2] == expected && seen[3] == expected,
                  $sformatf("%s: block %0d ran at levels %0d %0d %0d %0d, expected %0d",
                            what, block, seen[0], seen[1], seen[2], seen[3], expected));
    end
  endtask

  // Raise en 10 ns into the high or 20 ns into the low phase of ck_sam
  task automatic wake(input logic while_high);
    if (while_high) begin
      @(posedge ck_sam);
      #10;
    end else begin
      @(negedge ck_sam);
      #20;
    end
    en = 1'b1;
  endtask

  // Drop en in the middle of a conversion and check the reset state
  task automatic sleep(input string where);
    @(negedge ck_sam);
    #35;
    en = 1'b0;
    #0.5;
    check_reset(where);
    clear_plan();
    #200;
  endtask

  // Stimulus
  initial begin
    // Drive en from unknown to low, so every register sees a reset edge
    clear_plan();
    #1 en = 1'b0;

    $display("reset with ck_sam running");
    wait_until(245.0);
    check_reset("after reset");

    $display("wake-up with ck_sam low, the empty edge ignored");
    plan(4, 8, "6666");
    plan(10, 10, "1161");
    plan(12, 12, "1116");
    wait_until(250.0);
    en = 1'b1;
    wait_block(2);
    expect_blocks(1, "32", "wake-up with ck_sam low");

    $display("fast comparator in block 3, saturation at level 1");
    set_comparator(0.2, 0.0);
    wait_block(3);
    set_comparator(-1.0, -1.0);
    wait_block(4);
    expect_blocks(3, "11", "saturation at level 1");

    $display("late deoc, stepping up to level 5 and saturating");
    wait_block(9);
    expect_blocks(5, "23455", "late deoc");

    $display("single late conversions in a block");
    wait_block(13);
    expect_blocks(10, "4545", "single late conversions");

    $display("unfinished conversions");
    set_comparator(8.0, 0.0);
    wait_block(14);
    set_comparator(-1.0, -1.0);
    wait_block(15);
    expect_blocks(14, "45", "unfinished conversions");

    $display("deoc moving across the rising edge");
    model_valid = 1'b0;
    force dut.deoc = deoc_forced;
    begin
      realtime first_edge;
      first_edge = last_rise + HIGH_TIME + LOW_TIME;
      for (int n = 0; n < 12; n++) begin
        wait_until(first_edge + (HIGH_TIME + LOW_TIME) * n - 0.5);
        deoc_forced = n[0];
        #(0.5 + 0.001 * (n - 6));
        deoc_forced = !n[0];
      end
    end
    release dut.deoc;

    $display("reset in the middle of a conversion");
    sleep("after en fell in a conversion");
    model_valid = 1'b1;

    $display("wake-up with ck_sam high, conversion 1 counted");
    plan(1, 1, "6111");
    plan(2, 12, "4444");
    wake(1'b1);
    wait_block(2);
    expect_blocks(1, "34", "wake-up with ck_sam high");

    $display("slow corner, a dither of levels 3 and 4 stepping every four conversions");
    wait_block(12);
    expect_blocks(3, "3434343434", "dither of levels 3 and 4");
    sleep("after the dither");

    $display("fast codes in the first block at a slow corner, no lock a level low");
    plan(1, 1, "1111");
    plan(2, 13, "4444");
    wake(1'b0);
    wait_block(13);
    expect_blocks(1, "3234343434343", "fast codes after wake-up");
    sleep("after the fast codes");

    $display("level 3 late for some codes and in time for others, two levels only");
    plan(1, 1, "3433");
    plan(2, 2, "4334");
    plan(3, 3, "3343");
    plan(4, 4, "3433");
    plan(5, 5, "3333");
    plan(6, 6, "4343");
    plan(7, 7, "4333");
    plan(8, 8, "3334");
    plan(9, 9, "3333");
    plan(10, 10, "3433");
    plan(11, 11, "3334");
    plan(12, 12, "4333");
    plan(13, 13, "3333");
    plan(14, 14, "3343");
    plan(15, 15, "3433");
    plan(16, 16, "4333");
    wake(1'b0);
    wait_block(16);
    expect_blocks(1, "3434343434343434", "code-dependent level 3");
    sleep("after the code-dependent case");

    $display("drift, one contradiction at each level of the pair keeps the lock");
    plan(1, 26, "4444");
    plan(6, 6, "5555");
    plan(9, 9, "3333");
    plan(12, 18, "5555");
    wake(1'b1);
    wait_block(11);
    expect_blocks(1, "34343434343", "one contradiction");

    $display("drift, level 4 late at two turns moves the pair up");
    wait_block(18);
    expect_blocks(12, "4345454", "drift up");

    $display("drift, level 4 in time at two turns moves the pair down");
    wait_block(26);
    expect_blocks(19, "54543434", "drift down");
    sleep("after the drift");

    $display("pair move past level 5, level 5 held");
    plan(1, 4, "5555");
    plan(5, 11, "6666");
    wake(1'b0);
    wait_block(11);
    expect_blocks(1, "34545455455", "pair move past level 5");
    sleep("after the move past level 5");

    $display("pair move past level 1, level 1 held");
    plan(1, 4, "2222");
    plan(5, 11, "1111");
    wake(1'b1);
    wait_block(11);
    expect_blocks(1, "32121211211", "pair move past level 1");
    sleep("after the move past level 1");

    $display("lock at each pair of levels");
    for (int pair = 1; pair <= 4; pair++) begin
      string expected;
      string pattern;
      expected = pair == 1 ? "3212121212" : pair == 2 ? "3232323232" : pair == 3 ? "3434343434" : "3454545454";
      pattern = pair == 1 ? "2222" : pair == 2 ? "3333" : pair == 3 ? "4444" : "5555";
      plan(1, 10, pattern);
      wake(pair[0]);
      wait_block(10);
      expect_blocks(1, expected, $sformatf("lock at levels %0d and %0d", pair, pair + 1));
      sleep($sformatf("after the lock at levels %0d and %0d", pair, pair + 1));
    end

    $display("random verdicts against the reference model");
    for (int run = 0; run < 3; run++) begin
      integer corner;
      corner = 3 + run;
      for (int block = 1; block <= 40; block++) begin
        case (next_draw() % 4)
          0: if (corner > 1) corner = corner - 1;
          1: if (corner < 6) corner = corner + 1;
          default: ;
        endcase
        for (int n = 0; n < 4; n++) need[4 * block - 3 + n] = corner + (next_draw() % 4 == 0);
      end
      wake(run[0]);
      wait_block(40);
      sleep("after the random verdicts");
    end

    expect_true(ones_seen === 10'h3ff && zeros_seen === 10'h3ff, "some dout bit never took both values");
    expect_true(codes_exact >= 0.98 * conversions_checked,
                $sformatf("only %0d of %0d codes ideal", codes_exact, conversions_checked));
    expect_true(conversions_checked >= 400, $sformatf("only %0d conversions checked", conversions_checked));
    $display("ideal codes: %0d of %0d", codes_exact, conversions_checked);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("logic_tb done");
    $finish;
  end

endmodule
