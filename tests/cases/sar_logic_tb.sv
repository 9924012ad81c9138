`timescale 1ns / 1ps

module sar_logic_tb;

  localparam real HALF = 31.25;

  logic        clk = 1'b0, pd = 1'b1, cmp = 1'b0;
  logic        clock_on = 1'b1;
  wire  [9:0]  data;
  wire         valid, latch_clk, tsmp, smp, smp_b;
  wire  [17:0] up_b_p, down_p, up_b_n, down_n;

  sar_logic dut (.*);

  always #HALF if (clock_on) clk = ~clk;

  int failures = 0;

  task automatic fail(string what);
    failures++;
    $display("FAIL at %0t: %s", $realtime, what);
  endtask

  // clock edges since the last pd release
  int edges = 0;
  always @(posedge clk) edges++;
  always @(negedge pd) edges = 0;

  // conversion cycle from the first track edge, 2 synchroniser and 16 wait edges after the release, -1 before
  int cycle = -1;
  always @(posedge clk) begin
    #0.1;
    if (cycle == -1 && edges == 18) cycle = 0;
    else if (cycle >= 0) cycle = (cycle + 1) % 16;
  end
  always @(posedge pd) cycle = -1;

  // comparator with its SR latch
  logic [9:0] pattern = '0;
  int         decisions = 0;
  always @(posedge latch_clk) begin
    if (clk !== 1'b0) fail("latch_clk high while clk is high");
    if (cycle < 5 || cycle > 14) fail($sformatf("latch_clk in cycle %0d", cycle));
    if (decisions < 10) cmp <= #2 pattern[9 - decisions];
    decisions++;
  end
  always @(posedge clk)
    if (cycle == 15) begin
      if (decisions != 10) fail($sformatf("%0d latch_clk pulses in a conversion", decisions));
      decisions = 0;
    end
  always @(posedge pd) decisions = 0;

  // sampling instant on the falling edge in cycle 4
  always @(negedge tsmp)
    if (!pd && (cycle != 4 || clk !== 1'b0)) fail($sformatf("tsmp fell in cycle %0d with clk %b", cycle, clk));

  // input switches only while the top-plate switches are closed
  always @(posedge smp) if (tsmp !== 1'b1) fail("smp rose while tsmp was low");
  always @(negedge tsmp) #0.01 if (smp !== 1'b0) fail("smp still high after tsmp fell");

  // latch clock only in decision cycles and never in power-down
  always @(posedge latch_clk) if (pd) fail("latch_clk in power-down");

  // valid pulses, with the edge count after release that raised each
  int valid_count = 0, first_valid_edge = -1;
  always @(posedge valid) begin
    valid_count++;
    if (first_valid_edge < 0) first_valid_edge = edges;
    if (pd) fail("valid in power-down");
  end

  // node state: 0 avss, 1 vref, 2 floating
  function automatic logic [1:0] node(logic up_b, logic down);
    if (!up_b && down) return 2'd3;
    return !up_b ? 2'd1 : down ? 2'd0 : 2'd2;
  endfunction

  // expected state of node index of one side from the cycle and the bits decided so far
  function automatic logic [1:0] expected(int index, bit side_p, int cycle_now, logic [9:0] code, int mode);
    int k, switch_cycle;
    bit decision;
    if (mode == 0) return 2'd0;
    if (mode == 1) return 2'd2;
    if (cycle_now < 5) return 2'd2;
    if (index == 0) return 2'd1;
    k = index >= 10 ? index - 9 : index - 1;
    switch_cycle = 14 - k;
    decision = code[k + 1];
    if (cycle_now < switch_cycle) return index >= 10 ? 2'd1 : 2'd0;
    if (index >= 10) return (side_p ? !decision : decision) ? 2'd0 : 2'd1;
    return (side_p ? decision : !decision) ? 2'd1 : 2'd0;
  endfunction

  // mode 0: pd or synchroniser, 1: wait, tracking the input, 2: awake
  task automatic check_nodes(logic [9:0] code, int mode, string where);
    for (int i = 0; i < 18; i++) begin
      if (node(up_b_p[i], down_p[i]) !== expected(i, 1, cycle, code, mode))
        fail($sformatf("%s: node p %0d is %0d, not %0d", where, i, node(up_b_p[i], down_p[i]), expected(i, 1, cycle, code, mode)));
      if (node(up_b_n[i], down_n[i]) !== expected(i, 0, cycle, code, mode))
        fail($sformatf("%s: node n %0d is %0d, not %0d", where, i, node(up_b_n[i], down_n[i]), expected(i, 0, cycle, code, mode)));
    end
    if (mode == 0 ? {tsmp, smp, smp_b} !== 3'b101 : mode == 1 || cycle < 5 ? {tsmp, smp, smp_b} !== 3'b110 : {tsmp, smp, smp_b} !== 3'b001)
      fail($sformatf("%s: tsmp smp smp_b are %b", where, {tsmp, smp, smp_b}));
  endtask

  task automatic enter_cycle(int number);
    do begin
      @(posedge clk);
      #1;
    end while (cycle != number);
  endtask

  task automatic release_pd;
    @(posedge clk);
    #10 pd = 1'b0;
  endtask

  // one conversion of the given code, checked in every cycle
  task automatic convert(logic [9:0] code);
    pattern = code;
    while (cycle != 0) @(negedge clk);
    repeat (16) begin
      check_nodes(code, 2, $sformatf("code %b cycle %0d", code, cycle));
      if (valid !== (cycle == 15)) fail($sformatf("valid is %b in cycle %0d", valid, cycle));
      if (cycle == 15 && data !== code) fail($sformatf("data %b, not %b", data, code));
      @(negedge clk);
    end
  endtask

  initial begin
    $timeformat(-9, 2, " ns", 0);

    // wake-up
    repeat (3) @(posedge clk);
    #1 check_nodes('0, 0, "power-down");
    if (latch_clk !== 1'b0) fail("latch_clk not low in power-down");
    release_pd();
    for (int edge_count = 0; edge_count < 18; edge_count++) begin
      @(negedge clk);
      check_nodes('0, edges < 2 ? 0 : 1, "wait");
    end
    wait (valid === 1'b1);
    #1;
    if (first_valid_edge != 33) fail($sformatf("first valid on edge %0d after release, not 33", first_valid_edge));
    $display("first_valid_edge = %0d", first_valid_edge);

    // codes with both signs of every bit
    convert(10'b1011001110);
    convert(10'b0100110001);
    convert(10'b1000000000);
    convert(10'b0111111111);
    convert(10'b0000000000);
    convert(10'b1111111111);
    if (valid_count != 7) fail($sformatf("%0d valid pulses over 7 conversions", valid_count));

    // 20 ns pd pulse between clock edges restarts the wait
    enter_cycle(9);
    #14 pd = 1'b1;
    #1 check_nodes('0, 0, "pd pulse");
    if (latch_clk !== 1'b0 || valid !== 1'b0) fail("latch_clk or valid not cleared by the pd pulse");
    #19 pd = 1'b0;
    valid_count = 0;
    first_valid_edge = -1;
    wait (valid === 1'b1);
    #1;
    if (first_valid_edge != 33) fail($sformatf("after a 20 ns pulse, first valid on edge %0d, not 33", first_valid_edge));
    $display("pulse_valid_edge = %0d", first_valid_edge);

    // pd asserted in cycle 14 gives no valid
    enter_cycle(14);
    #4 pd = 1'b1;
    valid_count = 0;
    repeat (4) @(posedge clk);
    if (valid_count != 0) fail("valid after pd in cycle 14");
    release_pd();
    first_valid_edge = -1;
    repeat (32) @(posedge clk);
    if (valid_count != 0) fail("valid within 32 edges of release");
    wait (valid === 1'b1);
    #1;
    if (first_valid_edge != 33) fail($sformatf("after pd in cycle 14, first valid on edge %0d, not 33", first_valid_edge));

    // pd pulse with the clock stopped
    enter_cycle(7);
    #4 clock_on = 1'b0;
    #100 pd = 1'b1;
    #100 pd = 1'b0;
    #100 clock_on = 1'b1;
    valid_count = 0;
    first_valid_edge = -1;
    repeat (32) @(posedge clk);
    if (valid_count != 0) fail("valid within 32 edges after a pulse with the clock stopped");
    wait (valid === 1'b1);
    #1;
    if (first_valid_edge != 33) fail($sformatf("after a pulse with the clock stopped, first valid on edge %0d, not 33", first_valid_edge));
    convert(10'b1100101011);

    $display("failures = %0d", failures);
    $display("done");
    $finish;
  end

  // bound on the run
  initial begin
    #60000;
    fail("time-out");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
