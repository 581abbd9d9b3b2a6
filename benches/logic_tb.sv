// sar_control self-checking testbench

`timescale 1ns/1ps

module logic_tb;

  import sar_timing::*;

  localparam real HIGH_TIME = 30.0;
  localparam real LOW_TIME = 70.0;
  localparam real CELL_DELAY = 0.5;
  localparam real TOLERANCE = 0.05;
  localparam integer BLOCKS = 17;

  logic       ck_sam = 1'b1;
  logic       en = 1'b0;
  logic       cmp_p = 1'b0;
  logic       cmp_n = 1'b0;
  logic       deoc;
  wire        cmp_clk;
  wire        track;
  wire        dac_fire;
  wire  [9:1] cmd_p_hi;
  wire  [9:1] cmd_p_lo;
  wire  [9:1] cmd_n_hi;
  wire  [9:1] cmd_n_lo;
  wire  [9:0] dout;
  wire        eoc;
  wire        late;
  wire  [3:0] level;

  sar_control dut (
    .ck_sam(ck_sam), .en(en), .cmp_p(cmp_p), .cmp_n(cmp_n), .deoc(deoc),
    .cmp_clk(cmp_clk), .track(track), .dac_fire(dac_fire),
    .cmd_p_hi(cmd_p_hi), .cmd_p_lo(cmd_p_lo), .cmd_n_hi(cmd_n_hi), .cmd_n_lo(cmd_n_lo),
    .dout(dout), .eoc(eoc), .late(late), .level(level)
  );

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

  // Annotate the delay cells, which the kit models with zero delay
  logic sdf_written = 1'b0;

  initial begin : write_sdf
    integer file;
    file = $fopen("delay_cell.sdf", "w");
    $fdisplay(file, "(DELAYFILE (SDFVERSION \"3.0\") (TIMESCALE 1ns)");
    $fdisplay(file, " (CELL (CELLTYPE \"sg13g2_dlygate4sd3_1\") (INSTANCE)");
    $fdisplay(file, "  (DELAY (ABSOLUTE (IOPATH A X (%0.3f) (%0.3f))))))", CELL_DELAY, CELL_DELAY);
    $fclose(file);
    sdf_written = 1'b1;
  end

  genvar i;
  for (i = 0; i < 1; i = i + 1) begin : reset_sdf
    initial begin wait (sdf_written); $sdf_annotate("delay_cell.sdf", dut.reset_delay.stage[i].delay); end
  end
  for (i = 0; i < START_CELLS - 1; i = i + 1) begin : start_sdf
    initial begin wait (sdf_written); $sdf_annotate("delay_cell.sdf", dut.start_delay.stage[i].delay); end
  end
  for (i = 0; i < SETTLE_FAST_CELLS; i = i + 1) begin : fast_sdf
    initial begin
      wait (sdf_written);
      $sdf_annotate("delay_cell.sdf", dut.settle[0].fast_delay.stage[i].delay);
      $sdf_annotate("delay_cell.sdf", dut.settle[1].fast_delay.stage[i].delay);
    end
  end
  for (i = 0; i < SETTLE_SLOW_CELLS - SETTLE_FAST_CELLS; i = i + 1) begin : slow_sdf
    initial begin
      wait (sdf_written);
      $sdf_annotate("delay_cell.sdf", dut.settle[0].slow_delay.stage[i].delay);
      $sdf_annotate("delay_cell.sdf", dut.settle[1].slow_delay.stage[i].delay);
    end
  end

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

  // Comparator model with a known decision time
  real    vin = 512.5;
  real    decision_time = 0.9;
  logic   fixed_decision_time = 1'b0;
  real    reset_delay = 0.1;
  integer clock_rises = 0;
  integer decision_due = 0;

  function automatic real residue();
    real value;
    value = vin - 512.0;
    for (int k = 1; k <= 9; k++)
      value = value + (2.0 ** (k - 2)) * (int'(cmd_p_hi[k]) + int'(cmd_p_lo[k]) - int'(cmd_n_hi[k]) - int'(cmd_n_lo[k]));
    return value;
  endfunction

  always @(posedge cmp_clk) begin
    clock_rises = clock_rises + 1;
    decision_due <= #(decision_time) clock_rises;
  end

  always @(decision_due)
    if (cmp_clk === 1'b1 && decision_due == clock_rises) begin
      if (residue() > 0.0) cmp_p = 1'b1;
      else cmp_n = 1'b1;
    end

  always @(negedge cmp_clk) begin
    cmp_p <= #(reset_delay) 1'b0;
    cmp_n <= #(reset_delay) 1'b0;
  end

  // Delay line model, or a forced deoc for the edge-race case
  localparam real LINE_DELAY = 6.0;
  logic line_out = 1'b0;
  logic deoc_forced = 1'b0;
  logic force_deoc = 1'b0;

  always @(eoc) line_out <= #(LINE_DELAY) eoc;
  assign deoc = force_deoc ? deoc_forced : line_out;

  // Reference model of the level loop
  logic [3:0] model_level = 4'b0011;
  logic       model_enabled = 1'b0;
  logic       model_counted = 1'b0;
  logic       model_deoc = 1'b0;
  logic       model_flag = 1'b0;
  integer     model_count = 0;
  logic       model_valid = 1'b1;

  always @(negedge ck_sam) if (en) model_enabled = 1'b1;

  always @(negedge en) begin
    model_enabled = 1'b0;
    model_counted = 1'b0;
    model_deoc = 1'b0;
    model_flag = 1'b0;
    model_count = 0;
    model_level = 4'b0011;
  end

  always @(posedge ck_sam) if (en) begin
    if (model_counted) begin
      if (model_count == 3) begin
        if (model_flag || !model_deoc) model_level = {model_level[2:0], 1'b1};
        else model_level = {1'b0, model_level[3:1]};
        model_flag = 1'b0;
        model_count = 0;
      end else begin
        model_flag = model_flag | !model_deoc;
        model_count = model_count + 1;
      end
    end
    model_deoc = deoc;
    model_counted = model_enabled;
  end

  // Conversion scoreboard
  integer     decisions = 0;
  integer     window_rises = 0;
  logic [9:0] decided_code = '0;
  logic [9:0] expected_code = '0;
  logic [9:0] ones_seen = '0;
  logic [9:0] zeros_seen = '0;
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
    expected_code = $rtoi(vin);
  end

  always @(posedge ready) if (converting) begin
    integer bit_index;
    bit_index = 9 - decisions;
    ready_rise = $realtime;
    expect_true(bit_index >= 0, "more than ten decisions in one conversion");
    if (bit_index >= 0) begin
      decided_code[bit_index] = cmp_p;
      expect_true(cmp_p === expected_code[bit_index],
                  $sformatf("bit %0d decided %b for input %0.2f", bit_index, cmp_p, vin));
    end
    decisions = decisions + 1;
    #0.05;
    if (bit_index >= 1 && converting)
      expect_true(cmd_p_hi[bit_index] === !decided_code[bit_index] && cmd_n_lo[bit_index] === decided_code[bit_index] &&
                  cmd_p_lo[bit_index] === !decided_code[bit_index] && cmd_n_hi[bit_index] === decided_code[bit_index],
                  $sformatf("DAC commands of bit %0d not issued at the decision", bit_index));
  end

  always @(posedge cmp_clk) begin
    window_rises = window_rises + 1;
    expect_true(track === 1'b0 && eoc === 1'b0, "cmp_clk rose while tracking or after eoc");
    if (window_rises == 1)
      expect_true($realtime - track_fall >= START_CELLS * CELL_DELAY - TOLERANCE,
                  $sformatf("first comparison %0.3f ns after track fell", $realtime - track_fall));
  end

  always @(negedge cmp_clk) if (converting && ck_sam === 1'b0 && eoc === 1'b0) begin
    real settle;
    real expected;
    settle = $realtime - ready_rise;
    expected = (level[2] ? SETTLE_FAST_CELLS : SETTLE_SLOW_CELLS) * CELL_DELAY;
    expect_true(settle > expected - TOLERANCE && settle < expected + TOLERANCE,
                $sformatf("DAC settle %0.3f ns at level code %b, expected %0.3f ns", settle, level, expected));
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
    end
    if (model_valid)
      expect_true(level === model_level, $sformatf("level %b, expected %b", level, model_level));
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
    if ($realtime != last_rise && $realtime != reset_time && $realtime > 0)
      fail($sformatf("level changed away from the rising edge to %b", level));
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

  // Input codes and per-conversion conditions
  integer conversion = 0;
  integer seed = 12345;
  logic   late_schedule [1:4 * BLOCKS];

  function automatic real next_input(input integer number);
    real fixed [0:11];
    fixed = '{0.5, 1023.5, 682.5, 341.5, 512.5, 511.5, 700.25, 300.75, 1.5, 1022.5, 127.5, 896.5};
    if (number < 12) return fixed[number];
    seed = (seed * 1103515245 + 12345) & 32'h7fffffff;
    return (seed % 1024) + 0.25 + 0.5 * ((seed >> 12) % 2);
  endfunction

  always @(posedge ck_sam) if (en) begin
    #1;
    vin = next_input(conversion);
    conversion = conversion + 1;
  end

  // Slow the comparator so that eoc comes in time but deoc after the edge
  always @(negedge ck_sam) if (en && !fixed_decision_time)
    decision_time = (conversion <= 4 * BLOCKS && late_schedule[conversion]) ? (level[2] ? 6.0 : 5.5) : 0.9;

  task automatic wait_until(input real time_ns);
    #(time_ns - $realtime);
  endtask

  task automatic schedule_block(input integer block, input logic [3:0] late_pattern);
    for (int n = 0; n < 4; n++) late_schedule[4 * block - 3 + n] = late_pattern[n];
  endtask

  // Stimulus
  initial begin
    for (int n = 1; n <= 4 * BLOCKS; n++) late_schedule[n] = 1'b0;
    schedule_block(4, 4'b1111);
    schedule_block(5, 4'b1111);
    schedule_block(6, 4'b1111);
    schedule_block(7, 4'b1111);
    schedule_block(8, 4'b1111);
    schedule_block(10, 4'b0100);
    schedule_block(12, 4'b1000);

    $display("reset with ck_sam running");
    wait_until(245.0);
    check_reset("after reset");

    $display("wake-up, in-time deoc");
    wait_until(250.0);
    en = 1'b1;
    wait_until(790.0);
    expect_true(level === 4'b0011, "level left 3 before the first block of four ended");
    wait_until(810.0);
    expect_true(level === 4'b0001, $sformatf("level %b after the first in-time block, expected 0001", level));

    $display("fast comparator in block 3");
    wait_until(1205.0);
    fixed_decision_time = 1'b1;
    decision_time = 0.2;
    wait_until(1605.0);
    fixed_decision_time = 1'b0;
    expect_true(level === 4'b0000, "level did not saturate at 1");

    $display("late deoc, stepping up to level 5");
    wait_until(3210.0);
    expect_true(level === 4'b1111, $sformatf("level %b after four late blocks, expected 1111", level));
    wait_until(3610.0);
    expect_true(level === 4'b1111, "level did not saturate at 5");

    $display("single late conversions in a block");
    wait_until(4010.0);
    expect_true(level === 4'b0111, "level did not step down after an in-time block");
    wait_until(4410.0);
    expect_true(level === 4'b1111, "one late conversion did not step the level up");
    wait_until(4810.0);
    expect_true(level === 4'b0111, "level did not step down after an in-time block");
    wait_until(5210.0);
    expect_true(level === 4'b1111, "a late last sample of a block did not step the level up");

    $display("unfinished conversions");
    fixed_decision_time = 1'b1;
    decision_time = 8.0;
    wait_until(5505.0);
    decision_time = 0.9;
    fixed_decision_time = 1'b0;

    $display("deoc moving across the rising edge");
    model_valid = 1'b0;
    force_deoc = 1'b1;
    for (int n = 0; n < 12; n++) begin
      wait_until(5600.0 + 100.0 * n - 0.5);
      deoc_forced = n[0];
      #(0.5 + 0.001 * (n - 6));
      deoc_forced = !n[0];
    end
    force_deoc = 1'b0;

    $display("reset in the middle of a conversion");
    wait_until(6850.0);
    en = 1'b0;
    #0.5;
    check_reset("after en fell in a conversion");
    model_valid = 1'b1;
    wait_until(6950.0);
    en = 1'b1;
    wait_until(7490.0);
    expect_true(level === 4'b0011, "level left 3 before the first block after the second wake-up");
    wait_until(7510.0);
    expect_true(level === 4'b0001, "level did not step down after the second wake-up");

    wait_until(7600.0);
    expect_true(ones_seen === 10'h3ff && zeros_seen === 10'h3ff, "some dout bit never took both values");
    expect_true(conversions_checked >= 60, $sformatf("only %0d conversions checked", conversions_checked));
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("logic_tb done");
    $finish;
  end

endmodule
