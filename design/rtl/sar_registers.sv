// Registers clocked by ck_sam

module sar_registers (
  input  logic       ck_sam,
  input  logic       ck_update,
  input  logic       en,
  input  logic [9:0] high,
  input  logic       eoc,
  input  logic       deoc,
  output logic       enabled,
  output logic [9:0] dout,
  output logic       late,
  output logic [3:0] level
);

  // Register en on the falling ck_sam edge
  always_ff @(negedge ck_sam or negedge en)
    if (!en) enabled <= 1'b0;
    else enabled <= en;

  // Register the result at the rising ck_sam edge
  always_ff @(posedge ck_sam or negedge en)
    if (!en) begin
      dout <= '0;
      late <= 1'b0;
    end else begin
      dout <= high;
      late <= enabled & ~eoc;
    end

  // Step the level on ck_update, the copy of ck_sam that the sequencer delays
  level_loop loop (.ck_sam(ck_sam), .ck_update(ck_update), .enabled(enabled), .deoc(deoc), .level(level));

endmodule
