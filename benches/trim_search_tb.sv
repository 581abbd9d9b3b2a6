// Trim code search on the comparator model

`timescale 1ns/1ps

module trim_search_tb;

  // Inputs shorted at the common mode, level 1
  real        inp = 0.5;
  real        inn = 0.5;
  logic       clk = 1'b0;
  logic [4:0] trim = 5'd0;
  logic [3:0] level = 4'b0000;
  logic       outp;
  logic       outn;
  int         rising;

  comparator dut (.inp, .inn, .clk, .trim, .level, .outp, .outn);

  // Set each bit from the top and keep it while the offset stays on the side it starts from
  initial begin
    if (!$value$plusargs("rising=%d", rising)) $fatal(1, "the plusarg rising is missing");
    for (int k = 4; k >= 0; k--) begin
      trim[k] = 1'b1;
      #5 clk = 1'b1;
      #5 if (outp === outn) $fatal(1, "no decision at trim code %0d", trim);
      if (outp !== (rising != 0)) trim[k] = 1'b0;
      clk = 1'b0;
      #5;
    end
    $display("trim_code %0d", trim);
    $finish;
  end

endmodule
