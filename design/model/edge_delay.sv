// Logic delay with its own rising and falling times

`timescale 1ns/1ps

module edge_delay (
  input  logic a,
  input  real  rise,
  input  real  fall,
  output logic y
);

  integer edges = 0;
  integer edge_due = 0;

  initial y = 1'b0;

  // Follow a after the delay of its new value. An edge is dropped when the
  // next one comes before it is due, as a gate drops a pulse shorter than
  // its delay, so the output keeps the order of the input's edges when the
  // two delays differ.
  always @(a) begin
    edges = edges + 1;
    edge_due <= #(a === 1'b1 ? rise : fall) edges;
  end

  always @(edge_due) if (edge_due == edges) y = a;

endmodule
