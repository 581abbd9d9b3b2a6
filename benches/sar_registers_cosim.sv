// Registers of sar_control inside d_cosim
`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, the first node of each
// bracket on its highest bit
module sar_registers_cosim (
  input  logic [14:0] in,
  output logic [15:0] out
);

  logic       ck_sam;
  logic       ck_update;
  logic       en;
  logic [9:0] high;
  logic       eoc;
  logic       deoc;
  logic       enabled;
  logic [9:0] dout;
  logic       late;
  logic [3:0] level;

  assign {ck_sam, ck_update, en, high, eoc, deoc} = in;
  assign out = {enabled, dout, late, level};

  sar_registers registers (.ck_sam, .ck_update, .en, .high, .eoc, .deoc, .enabled, .dout, .late, .level);

endmodule
