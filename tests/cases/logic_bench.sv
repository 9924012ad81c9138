`timescale 1ns / 1ps

module logic_bench;

  localparam real HALF = 31.25;
  localparam int WAKE_EDGES = 33;

  logic        clk = 1'b0, pd = 1'b1, clock_on = 1'b1;
  real         vinp = 0.0, vinn = 0.0, flat = 0.0;
  wire         cmp;
  wire  [9:0]  data;
  wire         valid, latch_clk, tsmp, smp, smp_b;
  wire  [17:0] up_b_p, down_p, up_b_n, down_n;

  sar_logic dut (.*);

  // the model's nominal set, with no offset and no noise
  sar_model #(.PARAMETERS("")) analog (
    .sample(tsmp), .latch_clk, .up_b_p, .down_p, .up_b_n, .down_n,
    .vinp, .vinn, .slope_p(flat), .slope_n(flat), .cmp
  );

  // full scale and common mode from the model's reference
  function automatic real lsb();
    return 2 * analog.vref / 1024;
  endfunction

  function automatic real common();
    return analog.vref / 2;
  endfunction

  always #HALF if (clock_on) clk = ~clk;

  int failures = 0;

  task automatic fail(string what);
    failures++;
    $display("FAIL at %0t: %s", $realtime, what);
  endtask

  // rising edges since the last release of pd
  int  edges = 0;
  bit  first_after_release = 1'b0;
  always @(posedge clk) edges++;
  always @(negedge pd) begin
    edges = 0;
    first_after_release = 1'b1;
  end

  // input levels waiting for a conversion and their codes, where -1 is not checked
  real level_queue[$];
  int  code_queue[$];
  int  input_code = -1;
  bit  input_free = 1'b1;

  task automatic set_level(real difference);
    vinp = common() + difference / 2;
    vinn = common() - difference / 2;
  endtask

  task automatic next_level;
    if (level_queue.size() > 0) begin
      set_level(level_queue.pop_front());
      input_code = code_queue.pop_front();
      input_free = 1'b0;
    end else begin
      input_code = -1;
      input_free = 1'b1;
    end
  endtask

  task automatic queue_level(real difference, int code);
    level_queue.push_back(difference);
    code_queue.push_back(code);
    if (input_free) next_level();
  endtask

  function automatic real centre(int code);
    return (code + 0.5 - 512) * lsb();
  endfunction

  // each sampling instant opens a conversion, which must end in exactly one valid
  int  expected[$];
  int  decisions = 0, codes_checked = 0, conversions = 0;

  always @(negedge tsmp) if (pd === 1'b0) begin
    if (expected.size() > 0) fail("sampling instant before the valid of the previous conversion");
    expected.delete();
    expected.push_back(input_code);
    decisions = 0;
    #1 next_level();
  end

  int abandoned = 0;
  always @(posedge pd) begin
    if (expected.size() > 0 && expected[0] >= 0) abandoned++;
    expected.delete();
    #1;
    if ({valid, latch_clk, tsmp, smp, smp_b} !== 5'b00101)
      fail($sformatf("valid latch_clk tsmp smp smp_b are %b in power-down", {valid, latch_clk, tsmp, smp, smp_b}));
  end

  always @(posedge latch_clk) begin
    decisions++;
    if (pd !== 1'b0) fail("latch_clk in power-down");
  end

  realtime valid_rose = -1;
  always @(posedge valid) begin
    valid_rose = $realtime;
    conversions++;
    if (pd !== 1'b0) fail("valid in power-down");
    if (first_after_release && edges != WAKE_EDGES)
      fail($sformatf("first valid on edge %0d after the release, not %0d", edges, WAKE_EDGES));
    first_after_release = 1'b0;
    if (decisions != 10) fail($sformatf("%0d decisions in a conversion", decisions));
    if (expected.size() == 0) fail("valid with no conversion open");
    else begin
      #0.01;
      if (expected[0] >= 0) begin
        codes_checked++;
        if (data !== expected[0]) fail($sformatf("code %0d, not %0d", data, expected[0]));
      end
      expected.delete();
    end
  end

  always @(negedge valid) if (valid_rose >= 0) begin
    if ($realtime - valid_rose > 2 * HALF + 0.01 || $realtime - valid_rose < 2 * HALF - 0.01)
      fail($sformatf("valid high for %.2f ns", $realtime - valid_rose));
    valid_rose = -1;
  end

  task automatic drain;
    while (!input_free || expected.size() > 0) @(posedge clk);
  endtask

  task automatic sampling_instants(int count);
    repeat (count) @(negedge tsmp);
  endtask

  int queued = 0;
  task automatic convert(real difference, int code);
    queue_level(difference, code);
    queued++;
  endtask

  int levels[8] = '{42, 149, 259, 426, 597, 764, 874, 981};

  initial begin
    $timeformat(-9, 2, " ns", 0);

    // wake-up, the 8 levels, and inputs beyond full scale
    repeat (3) @(posedge clk);
    #10 pd = 1'b0;
    foreach (levels[i]) convert(centre(levels[i]), levels[i]);
    convert(-1.3, 0);
    convert(1.3, 1023);
    convert(-2.4, 0);
    convert(2.4, 1023);
    drain();

    // a 20 ns pd pulse inside the high phase of cycle 9
    convert(centre(426), 426);
    sampling_instants(1);
    repeat (5) @(posedge clk);
    #5 pd = 1'b1;
    #20 pd = 1'b0;
    convert(centre(597), 597);
    drain();

    // pd asserted in cycle 14, before the last decision
    convert(centre(764), 764);
    sampling_instants(1);
    repeat (10) @(posedge clk);
    if (decisions != 9) fail($sformatf("%0d decisions before cycle 14", decisions));
    #4 pd = 1'b1;
    repeat (3) @(posedge clk);
    #10 pd = 1'b0;
    convert(centre(259), 259);
    drain();

    // a pd pulse with the clock stopped in cycle 7
    convert(centre(149), 149);
    sampling_instants(1);
    repeat (3) @(posedge clk);
    #4 clock_on = 1'b0;
    #100 pd = 1'b1;
    #100 pd = 1'b0;
    #100 clock_on = 1'b1;
    convert(centre(874), 874);
    drain();

    if (abandoned != 3) fail($sformatf("%0d conversions cut by pd, not 3", abandoned));
    if (codes_checked != queued - abandoned)
      fail($sformatf("%0d codes checked, %0d expected", codes_checked, queued - abandoned));
    $display("conversions = %0d", conversions);
    $display("codes_checked = %0d", codes_checked);
    $display("failures = %0d", failures);
    $display("done");
    $finish;
  end

  // bound on the run
  initial begin
    #100000;
    fail("time-out");
    $display("codes_checked = %0d", codes_checked);
    $display("failures = %0d", failures);
    $display("done");
    $finish;
  end

endmodule
