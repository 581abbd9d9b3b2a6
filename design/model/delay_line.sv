// End-of-conversion delay line

`timescale 1ns/1ps

module delay_line (
  input  logic eoc,
  output logic deoc
);

  import model_support::*;

  real delay;

  initial begin
    delay = parameter_real("td_ns");
    deoc = 1'b0;
  end

  // Delay both edges of eoc
  always @(eoc) deoc <= #(delay) eoc;

endmodule
