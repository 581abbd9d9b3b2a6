// Hold detector

`timescale 1ns/1ps

module hold_detector (
  input  logic track,
  output logic held
);

  import model_support::*;

  real    hold;
  integer edges = 0;
  integer edge_due = 0;

  initial begin
    hold = parameter_real("hold_ns");
    held = 1'b0;
  end

  // Drop held with track, and raise it hold after track falls
  always @(track) begin
    edges = edges + 1;
    if (track !== 1'b0) held = 1'b0;
    else edge_due <= #(hold) edges;
  end

  always @(edge_due) if (edge_due == edges && track === 1'b0) held = 1'b1;

endmodule
