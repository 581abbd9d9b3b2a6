// Replica settle stage

`timescale 1ns/1ps

module settle_replica (
  input  logic       go,
  input  logic [3:0] level,
  output wire        done
);

  import model_support::*;

  real settle [1:5];
  real settle_fall [1:5];
  real rise;
  real fall;

  task automatic select();
    rise = settle[level_number(level)];
    fall = settle_fall[level_number(level)];
  endtask

  initial begin
    for (int n = 1; n <= 5; n++) begin
      settle[n] = level_parameter("settle", n, "ns");
      settle_fall[n] = level_parameter("settle_fall", n, "ns");
    end
    select();
  end

  // Take the settle times of the present level
  always @(level) select();

  // Follow go after the settle time of its edge
  edge_delay ramp (.a(go), .rise(rise), .fall(fall), .y(done));

endmodule
