// Replica settle stage

`timescale 1ns/1ps

module settle_replica (
  input  logic       go,
  input  logic [3:0] level,
  output logic       done
);

  import model_support::*;

  real settle [1:5];

  initial begin
    for (int n = 1; n <= 5; n++) settle[n] = level_parameter("settle", n, "ns");
    done = 1'b0;
  end

  // Follow go after the settle time of the level, on both edges
  always @(go) done <= #(settle[level_number(level)]) go;

endmodule
