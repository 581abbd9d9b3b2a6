// SAR sequencer and level loop

package sar_timing;

  // Delay cells (sg13g2_dlygate4sd3_1) in each timing chain
  localparam int START_CELLS = 2;
  localparam int SETTLE_FAST_CELLS = 1;
  localparam int SETTLE_SLOW_CELLS = 2;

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

module sar_control (
  input  logic       ck_sam,
  input  logic       en,
  input  logic       cmp_p,
  input  logic       cmp_n,
  input  logic       deoc,
  output logic       cmp_clk,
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

  import sar_timing::*;

  logic       enabled;
  logic       track_delayed;
  logic       sequencer_reset_b;
  logic       start_wait;
  logic       ready;
  logic       ready_b;
  logic       odd_bit;
  logic       settled;
  logic       stop;
  logic [9:0] decided;
  logic [9:0] armed;
  logic [9:0] high;
  logic [9:0] high_b;
  logic [9:0] low;
  logic [9:0] low_b;
  logic [9:1] taken;
  logic [9:1] taken_b;

  // Drive the sampling switches and the DAC banks
  sg13g2_buf_4 track_buffer (.X(track), .A(ck_sam));
  sg13g2_inv_4 fire_inverter (.Y(dac_fire), .A(track));

  // Register en on the falling ck_sam edge
  always_ff @(negedge ck_sam or negedge en)
    if (!en) enabled <= 1'b0;
    else enabled <= en;

  // Time the sequencer reset and the first comparison from track.
  // The reset is held for one delay cell after ck_sam rises, so the output
  // registers capture the decisions first. The first comparison waits for
  // START_CELLS delay cells after track falls, so both switch gates are off
  // (timing exception: a fixed delay, not a timed path).
  sar_delay #(.CELLS(1)) reset_delay (.a(track), .y(track_delayed));
  sar_delay #(.CELLS(START_CELLS - 1)) start_delay (.a(track_delayed), .y(start_wait));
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

  // Issue the DAC commands straight from the latches, so none can pulse
  assign cmd_p_hi = high_b[9:1];
  assign cmd_n_lo = high[9:1];
  assign cmd_p_lo = low[9:1];
  assign cmd_n_hi = low_b[9:1];
  assign eoc = decided[0];

  // Time the DAC settling on two chains used by alternate bits.
  // Each chain has a whole decision cycle to clear, so a fast comparator
  // never meets a chain still high from the bit before.
  assign odd_bit = armed[9] | armed[7] | armed[5] | armed[3] | armed[1];

  logic [1:0] settle_in;
  logic [1:0] settle_fast;
  logic [1:0] settle_slow;
  logic [1:0] settle_wait_b;
  logic [1:0] settle_done;

  sg13g2_and2_1 odd_gate (.X(settle_in[1]), .A(ready), .B(odd_bit));
  sg13g2_nor2b_1 even_gate (.Y(settle_in[0]), .A(odd_bit), .B_N(ready));

  genvar p;
  for (p = 0; p < 2; p = p + 1) begin : settle
    sar_delay #(.CELLS(SETTLE_FAST_CELLS)) fast_delay (.a(settle_in[p]), .y(settle_fast[p]));
    sar_delay #(.CELLS(SETTLE_SLOW_CELLS - SETTLE_FAST_CELLS)) slow_delay (.a(settle_fast[p]), .y(settle_slow[p]));
    sg13g2_o21ai_1 tap (.Y(settle_wait_b[p]), .A1(settle_slow[p]), .A2(level[2]), .B1(settle_fast[p]));
    sg13g2_nor2b_1 done (.Y(settle_done[p]), .A(settle_wait_b[p]), .B_N(settle_in[p]));
  end

  sg13g2_or2_1 settled_gate (.X(settled), .A(settle_done[0]), .B(settle_done[1]));

  // Clock the comparator until the tenth decision
  sg13g2_or4_1 stop_gate (.X(stop), .A(track), .B(start_wait), .C(eoc), .D(settled));
  sg13g2_nor2b_2 clock_gate (.Y(cmp_clk), .A(stop), .B_N(enabled));

  // Register the result at the rising ck_sam edge
  always_ff @(posedge ck_sam or negedge en)
    if (!en) begin
      dout <= '0;
      late <= 1'b0;
    end else begin
      dout <= high;
      late <= enabled & ~eoc;
    end

  // Level loop
  logic       deoc_sampled;
  logic       counted;
  logic       flag;
  logic [1:0] count;

  always_ff @(posedge ck_sam or negedge en)
    if (!en) begin
      deoc_sampled <= 1'b0;
      counted <= 1'b0;
      flag <= 1'b0;
      count <= 2'd0;
      level <= 4'b0011;
    end else begin
      deoc_sampled <= deoc;
      counted <= enabled;

      if (counted) begin
        count <= count + 2'd1;
        if (count == 2'd3) begin
          flag <= 1'b0;
          if (flag | ~deoc_sampled) level <= {level[2:0], 1'b1};
          else level <= {1'b0, level[3:1]};
        end else begin
          flag <= flag | ~deoc_sampled;
        end
      end
    end

endmodule
