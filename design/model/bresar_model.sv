// bresar real-number model

`timescale 1ns/1ps

module bresar_model (
  input  real        vinp,
  input  real        vinn,
  input  logic       ck_sam,
  input  logic       en,
  input  logic [4:0] trim,
  output wire  [9:0] dout,
  output logic       eoc,
  output wire        late,
  output wire  [3:0] level
);

  import model_support::*;
  import sar_timing::*;

  wire        track;
  wire        held;
  wire        cmp_clk;
  wire        cmp_p;
  wire        cmp_n;
  wire        settle_go;
  wire        settle_done;
  wire        dac_fire;
  wire        deoc;
  logic [9:1] cmd_p_hi;
  logic [9:1] cmd_p_lo;
  logic [9:1] cmd_n_hi;
  logic [9:1] cmd_n_lo;
  real        charge_p;
  real        charge_n;
  real        dac_p;
  real        dac_n;
  real        topp;
  real        topn;

  initial void'(check_parameters());

  // Sampling switches and the hold detector
  sampler #(.STREAM(1)) switch_p (.vin(vinp), .track(track), .dac(dac_p), .charge(charge_p));
  sampler #(.STREAM(2)) switch_n (.vin(vinn), .track(track), .dac(dac_n), .charge(charge_n));
  hold_detector hold (.track(track), .held(held));

  // C-DAC sides
  cdac dac_p_side (.charge(charge_p), .cmd_hi(cmd_p_hi), .cmd_lo(cmd_p_lo), .dac(dac_p), .top(topp));
  cdac dac_n_side (.charge(charge_n), .cmd_hi(cmd_n_hi), .cmd_lo(cmd_n_lo), .dac(dac_n), .top(topn));

  // DAC settle wait
  settle_replica replica (.go(settle_go), .level(level), .done(settle_done));

  // Comparator with its banks
  comparator #(.STREAM(3)) comparator_core (.inp(topp), .inn(topn), .clk(cmp_clk), .trim(trim), .level(level),
                                            .outp(cmp_p), .outn(cmp_n));

  // End-of-conversion delay
  delay_line line (.eoc(eoc), .deoc(deoc));

  // Sequencer and level loop
  logic       sequencer_held = 1'b0;
  wire        sequencer_settle_done;
  wire        sequencer_settle_go;
  wire  [9:1] sequencer_cmd_p_hi;
  wire  [9:1] sequencer_cmd_p_lo;
  wire  [9:1] sequencer_cmd_n_hi;
  wire  [9:1] sequencer_cmd_n_lo;
  wire        sequencer_eoc;

  sar_control control (
    .ck_sam(ck_sam), .en(en), .cmp_p(cmp_p), .cmp_n(cmp_n), .deoc(deoc), .held(sequencer_held),
    .settle_done(sequencer_settle_done), .cmp_clk(cmp_clk), .settle_go(sequencer_settle_go), .track(track),
    .dac_fire(dac_fire), .cmd_p_hi(sequencer_cmd_p_hi), .cmd_p_lo(sequencer_cmd_p_lo),
    .cmd_n_hi(sequencer_cmd_n_hi), .cmd_n_lo(sequencer_cmd_n_lo), .dout(dout), .eoc(sequencer_eoc), .late(late),
    .level(level)
  );

  // Delay the sequencer's pins by its gate delays, because the RTL's gates
  // switch in zero time. Each path of the decision cycle through the
  // sequencer then carries its characterised delay once: held to the first
  // comparator clock, a decision to settle_go and to the DAC commands,
  // settle_done rising to the clock falling, the comparator's reset to
  // settle_go falling, settle_done falling to the next clock, and the tenth
  // decision to eoc.
  real seq_start;
  real seq_decide;
  real seq_command;
  real seq_stop;
  real seq_release;
  real seq_arm;
  real seq_eoc;

  initial begin
    seq_start = parameter_real("seq_start_ns");
    seq_decide = parameter_real("seq_decide_ns");
    seq_command = parameter_real("seq_command_ns");
    seq_stop = parameter_real("seq_stop_ns");
    seq_release = parameter_real("seq_release_ns");
    seq_arm = parameter_real("seq_arm_ns");
    seq_eoc = parameter_real("seq_eoc_ns");
  end

  always @(held) sequencer_held <= #(seq_start) held;
  edge_delay settle_done_delay (.a(settle_done), .rise(seq_stop), .fall(seq_arm), .y(sequencer_settle_done));
  edge_delay settle_go_delay (.a(sequencer_settle_go), .rise(seq_decide), .fall(seq_release), .y(settle_go));
  always @(sequencer_cmd_p_hi) cmd_p_hi <= #(seq_command) sequencer_cmd_p_hi;
  always @(sequencer_cmd_p_lo) cmd_p_lo <= #(seq_command) sequencer_cmd_p_lo;
  always @(sequencer_cmd_n_hi) cmd_n_hi <= #(seq_command) sequencer_cmd_n_hi;
  always @(sequencer_cmd_n_lo) cmd_n_lo <= #(seq_command) sequencer_cmd_n_lo;
  always @(sequencer_eoc) eoc <= #(seq_eoc) sequencer_eoc;

  // Annotate the delay cells of the sequencer, which the kit models with
  // zero delay
  localparam int UPDATE_CELLS = 8;
  logic sdf_written = 1'b0;

  initial begin : write_sdf
    integer file;
    file = $fopen("delay_cell.sdf", "w");
    $fdisplay(file, "(DELAYFILE (SDFVERSION \"3.0\") (TIMESCALE 1ns)");
    $fdisplay(file, " (CELL (CELLTYPE \"sg13g2_dlygate4sd3_1\") (INSTANCE)");
    $fdisplay(file, "  (DELAY (ABSOLUTE (IOPATH A X (%0.3f) (%0.3f))))))", DELAY_CELL_NS, DELAY_CELL_NS);
    $fclose(file);
    sdf_written = 1'b1;
  end

  genvar i;
  for (i = 0; i < RESET_CELLS; i = i + 1) begin : reset_sdf
    initial begin wait (sdf_written); $sdf_annotate("delay_cell.sdf", control.sequencer.reset_delay.stage[i].delay); end
  end
  for (i = 0; i < UPDATE_CELLS; i = i + 1) begin : update_sdf
    initial begin wait (sdf_written); $sdf_annotate("delay_cell.sdf", control.sequencer.update_delay.stage[i].delay); end
  end

endmodule
