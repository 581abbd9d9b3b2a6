// Level loop

module level_loop (
  input  logic       ck_sam,
  input  logic       ck_update,
  input  logic       enabled,
  input  logic       deoc,
  output logic [3:0] level
);

  // The loop locks on a pair of levels after three alternating block
  // verdicts (two reversals between the same two levels). Locked, it
  // alternates every block, and two successive contradictions at the same
  // level of the pair (late at the upper, in time at the lower) move the
  // pair one level in the direction of the verdict. A move past level 1 or
  // 5 saturates: the level holds for one more block, the pair stays at 1/2
  // or 4/5 and its contradictions are cleared.
  //
  // last_up holds the direction of the last step, which in the lock tells
  // which level of the pair is on. pair[2] is set in the lock. Before the
  // lock, pair[0] is set once a block has been judged and pair[1] when the
  // last verdict reversed the one before. In the lock, pair[1] holds a
  // contradiction at the last turn of the level that is on and pair[0] one
  // at the last turn of the other level.
  logic       deoc_sampled;
  logic       flag;
  logic [1:0] count;
  logic       last_up;
  logic [2:0] pair;

  logic       block_end;
  logic       verdict_up;
  logic       repeated;
  logic       keep;
  logic       lock_clear;
  logic       step_up;
  logic       up;
  logic       down;

  // Register deoc, the only path from deoc into the loop. The whole loop is
  // reset by enabled, which falls with en and rises at the first sampling
  // edge after en, so a rising edge that ends no conversion is ignored.
  always_ff @(posedge ck_sam or negedge enabled)
    if (!enabled) deoc_sampled <= 1'b0;
    else deoc_sampled <= deoc;

  // Judge the block from the registered deocs
  assign block_end = count == 2'd3;
  assign verdict_up = flag | ~deoc_sampled;

  // Compare the verdict with the last step, which in the lock is a
  // contradiction of the level that is on
  assign repeated = verdict_up == last_up;

  // Follow the verdict before the lock, alternate in it, and move the pair
  // on a second contradiction
  assign keep = repeated & (pair[1] | ~pair[2]);
  assign step_up = keep ? last_up : ~last_up;
  assign up = block_end & step_up;
  assign down = block_end & ~step_up;

  // Enter the lock on the second reversal, or clear its contradictions
  // after a move
  assign lock_clear = pair[1] & (pair[2] ? repeated : ~repeated);

  // Step on the delayed copy of ck_sam, after deoc is registered and well
  // before the sampling edge, so every block runs at one level. The code
  // steps by OR and AND with its shifted self, which saturates at 0000 and
  // 1111 and takes fewer gates than a multiplexed shift.
  always_ff @(posedge ck_update or negedge enabled)
    if (!enabled) begin
      flag <= 1'b0;
      count <= 2'd0;
      last_up <= 1'b0;
      pair <= 3'b000;
      level <= 4'b0011;
    end else begin
      count <= count + 2'd1;
      level <= (level & ({1'b0, level[3:1]} | {4{~down}})) | ({level[2:0], 1'b1} & {4{up}});
      if (block_end) begin
        flag <= 1'b0;
        last_up <= step_up;
        if (lock_clear) pair <= 3'b100;
        else if (pair[2]) pair <= {1'b1, pair[0], repeated};
        else pair <= {1'b0, pair[0] & ~repeated, 1'b1};
      end else begin
        flag <= verdict_up;
      end
    end

endmodule
