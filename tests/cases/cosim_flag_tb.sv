`timescale 1ns / 1ps

module cosim_flag_tb;

  logic        clk = 1'b0, pd = 1'b1, cmp = 1'b0;
  wire [31:0]  word_0, word_1, word_2;
  wire         unknowns = word_0[31], latch_clk = wrapper.latch_clk;

  sar_logic_cosim wrapper (.inputs({clk, pd, cmp}), .word_0(word_0), .word_1(word_1), .word_2(word_2));

  always #31.25 clk = ~clk;

  // comparator, which gives an unknown decision in the third conversion when asked to
  int decisions = 0;
  always @(posedge latch_clk) begin
    decisions++;
    cmp <= #2 (decisions == 25 && $test$plusargs("inject")) ? 1'bx : decisions % 3 == 0;
  end

  initial begin
    repeat (4) @(posedge clk);
    #10 pd = 1'b0;
    repeat (33 + 16 * 4 + 1) @(posedge clk);
    if (decisions != 50) $display("FAIL: %0d decisions in five conversions", decisions);
    $display("unknowns = %0d", unknowns === 1'b1);
    $display("done");
    $finish;
  end

endmodule
