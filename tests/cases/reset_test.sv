`timescale 1ns / 1ps

module reset_test;

  localparam real HALF = 31.25;

  // pd stays unknown, like every register, until it is asserted ahead of the first clock edge
  logic        clk = 1'b0, pd, cmp = 1'b0;
  wire  [9:0]  data;
  wire         valid, latch_clk, tsmp, smp, smp_b;
  wire  [17:0] up_b_p, down_p, up_b_n, down_n;

  sar_logic dut (.*);

  always #HALF clk = ~clk;

  always @(posedge latch_clk) cmp <= #2 ~cmp;

  wire [86:0] outputs = {data, valid, latch_clk, tsmp, smp, smp_b, up_b_p, down_p, up_b_n, down_n};

  function automatic int unknowns(logic [86:0] bits);
    int count = 0;
    foreach (bits[i]) if (bits[i] !== 1'b0 && bits[i] !== 1'b1) count++;
    return count;
  endfunction

  function automatic string name(int bit_index);
    string groups[4] = '{"down_n", "up_b_n", "down_p", "up_b_p"};
    string singles[5] = '{"smp_b", "smp", "tsmp", "latch_clk", "valid"};
    if (bit_index < 72) return $sformatf("%s[%0d]", groups[bit_index / 18], bit_index % 18);
    if (bit_index < 77) return singles[bit_index - 72];
    return $sformatf("data[%0d]", bit_index - 77);
  endfunction

  // outputs found unknown at any check once pd has been high
  logic [86:0] seen = '0;
  bit          checking = 1'b0;

  task automatic check;
    foreach (outputs[i]) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) seen[i] = 1'b1;
  endtask

  always @(clk) if (checking) #1 check();
  always @(pd) if (checking) #1 check();

  initial begin
    #1 $display("unknown_at_start = %0d", unknowns(outputs));
    #4 pd = 1'b1;
    #1 checking = 1'b1;
    check();

    // pd held over 4 edges, then 34 cycles of wake-up and 3 conversions
    repeat (4) @(posedge clk);
    #10 pd = 1'b0;
    repeat (34 + 3 * 16) @(posedge clk);
    #1 check();

    for (int i = 86; i >= 0; i--) if (seen[i]) $display("unknown: %s", name(i));
    $display("unknown_outputs = %0d", $countones(seen));
    $display("done");
    $finish;
  end

endmodule
