// C-DAC of one side

`timescale 1ns/1ps

module cdac (
  input  real        charge,
  input  logic [9:1] cmd_hi,
  input  logic [9:1] cmd_lo,
  output real        dac,
  output real        top
);

  import model_support::*;

  real vref;
  real c_bit [1:9];
  real c_total;

  initial begin
    vref = parameter_real("vref_v");
    c_total = parameter_real("c_par_ff");
    for (int k = 1; k <= 9; k++) begin
      c_bit[k] = parameter_real($sformatf("c_bit%0d_ff", k));
      c_total = c_total + c_bit[k];
    end
    redistribute();
  end

  // Share the charge of each moved half over the whole top plate. A hi half
  // rests at vref and a lo half at vss, each holds half of its bit, and a
  // command at 1 drives its half to vref.
  task automatic redistribute();
    real moved;
    moved = 0.0;
    for (int k = 1; k <= 9; k++) begin
      if (cmd_hi[k] !== 1'b1) moved = moved - 0.5 * c_bit[k] * vref;
      if (cmd_lo[k] === 1'b1) moved = moved + 0.5 * c_bit[k] * vref;
    end
    dac = moved / c_total;
  endtask

  always @(cmd_hi or cmd_lo) if (c_total > 0.0) redistribute();

  assign top = charge + dac;

endmodule
