// SAR sequencer and level loop

package sar_timing;

  // Delay cells (sg13g2_dlygate4sd3_1) that hold the sequencer reset
  localparam int RESET_CELLS = 1;

endpackage

// Set latch with active-low set and reset
module sar_set_latch (
  input  logic set_b,
  input  logic reset_b,
  output logic q,
  output logic q_b
);

  sg13g2_nand2_1 set_gate (.Y(q), .A(set_b), .B(q_b));
  sg13g2_nand2_1 reset_gate (.Y(q_b), .A(q), .B(reset_b));

endmodule

// Chain of delay cells
module sar_delay #(
  parameter int CELLS = 1
) (
  input  logic a,
  output logic y
);

  logic [CELLS:0] node;

  assign node[0] = a;
  assign y = node[CELLS];

  genvar i;
  for (i = 0; i < CELLS; i = i + 1) begin : stage
    sg13g2_dlygate4sd3_1 delay (.X(node[i + 1]), .A(node[i]));
  end

endmodule

// Asynchronous sequencer, kept as placed cells
module sar_sequencer (
  input  logic       ck_sam,
  input  logic       enabled,
  input  logic       cmp_p,
  input  logic       cmp_n,
  input  logic       held,
  input  logic       settle_done,
  output logic       cmp_clk,
  output logic       settle_go,
  output logic       track,
  output logic       dac_fire,
  output logic [9:1] cmd_p_hi,
  output logic [9:1] cmd_p_lo,
  output logic [9:1] cmd_n_hi,
  output logic [9:0] high,
  output logic       eoc,
  output logic       ck_update
);

  import sar_timing::*;

  logic       track_delayed;
  logic       sequencer_reset_b;
  logic       held_b;
  logic       ready;
  logic       ready_b;
  logic       stop;
  logic [9:0] decided;
  logic [9:0] armed;
  logic [9:0] high_b;
  logic [9:0] low;
  logic [9:0] low_b;
  logic [9:1] taken;
  logic [9:1] taken_b;

  // Drive the sampling switches and the DAC banks
  sg13g2_buf_4 track_buffer (.X(track), .A(ck_sam));
  sg13g2_inv_4 fire_inverter (.Y(dac_fire), .A(track));

  // Hold the sequencer reset for one delay cell after ck_sam rises, so the
  // output registers capture the decisions first (timing exception: a fixed
  // delay, not a timed path)
  sar_delay #(.CELLS(RESET_CELLS)) reset_delay (.a(track), .y(track_delayed));
  sg13g2_nor2b_2 reset_gate (.Y(sequencer_reset_b), .A(track_delayed), .B_N(enabled));

  // Combine the comparator outputs
  sg13g2_nor2_1 ready_gate (.Y(ready_b), .A(cmp_p), .B(cmp_n));
  sg13g2_inv_1 ready_inverter (.Y(ready), .A(ready_b));

  // Arm one bit at a time, changing only while ready is low
  assign armed[9] = taken_b[9];
  assign armed[0] = taken[1];

  genvar k;
  for (k = 8; k >= 1; k = k - 1) begin : arm
    sg13g2_and2_1 gate (.X(armed[k]), .A(taken[k + 1]), .B(taken_b[k]));
  end

  // Store each decision in its own set latch
  for (k = 9; k >= 0; k = k - 1) begin : bits
    logic high_set_b;
    logic low_set_b;

    sg13g2_nand2_1 high_set (.Y(high_set_b), .A(armed[k]), .B(cmp_p));
    sg13g2_nand2_1 low_set (.Y(low_set_b), .A(armed[k]), .B(cmp_n));
    sar_set_latch high_latch (.set_b(high_set_b), .reset_b(sequencer_reset_b), .q(high[k]), .q_b(high_b[k]));
    sar_set_latch low_latch (.set_b(low_set_b), .reset_b(sequencer_reset_b), .q(low[k]), .q_b(low_b[k]));
    sg13g2_nand2_1 decided_gate (.Y(decided[k]), .A(high_b[k]), .B(low_b[k]));
  end

  // Mark a bit as taken once the comparator has reset
  for (k = 9; k >= 1; k = k - 1) begin : take
    logic taken_set_b;

    sg13g2_nand2_1 taken_set (.Y(taken_set_b), .A(decided[k]), .B(ready_b));
    sar_set_latch taken_latch (.set_b(taken_set_b), .reset_b(sequencer_reset_b), .q(taken[k]), .q_b(taken_b[k]));
  end

  // Issue the DAC commands straight from the latches, so none can pulse;
  // the negative side's lo commands are the high outputs themselves
  // (sar_control), because two ports of one net would leave one of them
  // unconnected in the netlist
  assign cmd_p_hi = high_b[9:1];
  assign cmd_p_lo = low[9:1];
  assign cmd_n_hi = low_b[9:1];
  assign eoc = decided[0];

  // Time the DAC settling on the replica driver stage, which runs on the DAC
  // bank rails, so the wait follows the level as the real settling does
  // (timing exception: a self-timed loop through the replica)
  sg13g2_buf_2 settle_buffer (.X(settle_go), .A(ready));

  // Start the first comparison once both sampling switches are off
  // (timing exception: held comes from the switch gates, not a clock)
  sg13g2_inv_1 held_inverter (.Y(held_b), .A(held));

  // Clock the comparator until the tenth decision
  sg13g2_or4_1 stop_gate (.X(stop), .A(track), .B(held_b), .C(eoc), .D(settle_done));
  sg13g2_nor2b_2 clock_gate (.Y(cmp_clk), .A(stop), .B_N(enabled));

  // Delay ck_sam for the level update by eight delay cells, so the deoc
  // register, whose input arrives within a fraction of a nanosecond of its
  // clock edge at lock, has resolved: 4.4 ns at ss_hot leaves it 33 of its
  // 117 ps resolution time constants (design notes, "Metastability of the
  // deoc register"). The update still ends 25 ns before the next sampling
  // edge (timing exception: a fixed delay, not a timed path)
  sar_delay #(.CELLS(8)) update_delay (.a(ck_sam), .y(ck_update));

endmodule

module sar_control (
  input  logic       ck_sam,
  input  logic       en,
  input  logic       cmp_p,
  input  logic       cmp_n,
  input  logic       deoc,
  input  logic       held,
  input  logic       settle_done,
  output logic       cmp_clk,
  output logic       settle_go,
  output logic       track,
  output logic       dac_fire,
  output logic [9:1] cmd_p_hi,
  output logic [9:1] cmd_p_lo,
  output logic [9:1] cmd_n_hi,
  output logic [9:1] cmd_n_lo,
  output logic [9:0] dout,
  output logic       eoc,
  output logic       late,
  output logic [3:0] level
);

  logic       enabled;
  logic [9:0] high;
  logic       ck_update;

  sar_sequencer sequencer (
    .ck_sam, .enabled, .cmp_p, .cmp_n, .held, .settle_done, .cmp_clk, .settle_go, .track, .dac_fire,
    .cmd_p_hi, .cmd_p_lo, .cmd_n_hi, .high, .eoc, .ck_update
  );
  assign cmd_n_lo = high[9:1];

  sar_registers registers (.ck_sam, .ck_update, .en, .high, .eoc, .deoc, .enabled, .dout, .late, .level);

endmodule
