// Comparator clock of one conversion of the bresar model

`timescale 1ns/1ps

module model_cycle_tb;

  real        vinp = 0.5 - 0.5 * (170.37 * 2.0 / 1024.0);
  real        vinn = 0.5 + 0.5 * (170.37 * 2.0 / 1024.0);
  logic       ck_sam = 1'b1;
  logic       en = 1'bx;
  logic [4:0] trim = 5'd16;
  wire  [9:0] dout;
  wire        eoc;
  wire        late;
  wire  [3:0] level;
  realtime    sampled = 0.0;

  bresar_model dut (.vinp(vinp), .vinn(vinn), .ck_sam(ck_sam), .en(en), .trim(trim),
                    .dout(dout), .eoc(eoc), .late(late), .level(level));

  // Reset from en falling, enable while tracking, then convert once
  initial begin
    #1 en = 1'b0;
    #9 en = 1'b1;
    #20 ck_sam = 1'b0;
    sampled = $realtime;
    #70 ck_sam = 1'b1;
    #1 $finish;
  end

  // Print the clock edges and eoc from the sampling edge
  always @(posedge dut.cmp_clk) if (!ck_sam) $display("rise %0.4f", $realtime - sampled);
  always @(negedge dut.cmp_clk)
    if (!ck_sam && dut.sequencer_eoc !== 1'b1) $display("fall %0.4f", $realtime - sampled);
  always @(posedge eoc) if (!ck_sam) $display("eoc %0.4f", $realtime - sampled);

endmodule
