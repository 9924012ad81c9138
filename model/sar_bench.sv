`timescale 1ps / 1ps

module sar_bench;

  localparam real PI = 3.141592653589793;
  localparam real PERIOD = 62500.0;
  localparam int BITS = 10;

  logic clk = 0, pd = 1;
  logic cmp;
  logic [9:0] data;
  logic valid, latch_clk, sample, track;
  logic [17:0] up_b_p, down_p, up_b_n, down_n;
  real vinp, vinn, slope_p, slope_n;

  string parameters, mode, inputs, outputs;
  real vref, level, amplitude, frequency, phase;
  int samples, cycles, file;

  sar_core logic_core (
    .clk, .pd, .cmp, .data, .valid, .latch_clk, .sample, .track,
    .up_b_p, .down_p, .up_b_n, .down_n
  );

  sar_model #(.PARAMETERS("model.txt")) analog (
    .sample, .latch_clk, .up_b_p, .down_p, .up_b_n, .down_n,
    .vinp, .vinn, .slope_p, .slope_n, .cmp
  );

  always #(PERIOD / 2) clk = ~clk;

  // input, updated 1 ps ahead of every clock edge, so the sampling instant never races it
  initial begin
    #(PERIOD / 2 - 1);
    forever begin : update
      real t;
      t = ($realtime + 1) * 1e-12;
      if (mode == "sine") begin
        vinp = vref / 2 + amplitude / 2 * $sin(2 * PI * frequency * t + phase);
        vinn = vref / 2 - amplitude / 2 * $sin(2 * PI * frequency * t + phase);
        slope_p = amplitude / 2 * 2 * PI * frequency * $cos(2 * PI * frequency * t + phase);
        slope_n = -slope_p;
      end else begin
        vinp = vref / 2 + level / 2;
        vinn = vref / 2 - level / 2;
        slope_p = 0;
        slope_n = 0;
      end
      #(PERIOD / 2);
    end
  end

  // a conversion of the present level, which the next sampling instant takes
  task automatic convert(output int code);
    @(posedge valid);
    #1;
    code = data;
  endtask

  initial begin
    int code, input_file, count;
    real middle, lsb;

    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "no +mode");
    if (!$value$plusargs("vref=%f", vref)) $fatal(1, "no +vref");
    if (!$value$plusargs("out=%s", outputs)) $fatal(1, "no +out");
    lsb = 2 * vref / 2**BITS;
    level = 0;
    amplitude = 0;
    frequency = 0;
    phase = 0;
    file = $fopen(outputs, "w");
    if (file == 0) $fatal(1, "cannot write %s", outputs);

    // release pd between clock edges; the first sampling instant is 21 cycles later
    #(PERIOD * 2.3);
    pd = 0;

    if (mode == "levels") begin
      if (!$value$plusargs("inputs=%s", inputs)) $fatal(1, "no +inputs");
      input_file = $fopen(inputs, "r");
      if (input_file == 0) $fatal(1, "cannot open %s", inputs);
      while ($fscanf(input_file, "%f\n", level) == 1) begin
        convert(code);
        $fdisplay(file, "%0d", code);
      end
      $fclose(input_file);
    end else if (mode == "sine") begin
      if (!$value$plusargs("samples=%d", samples)) $fatal(1, "no +samples");
      if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no +cycles");
      if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "no +amplitude");
      if (!$value$plusargs("phase=%f", phase)) phase = 0.3;
      frequency = real'(cycles) / (samples * 1e-6);

      // one conversion to pass the wake-up, then the record
      convert(code);
      for (int k = 0; k < samples; k++) begin
        convert(code);
        $fdisplay(file, "%0d", code);
      end
    end else if (mode == "transitions") begin
      // codes k - 1 and k differ first in the decision of the lowest set bit of k, so a
      // conversion that reads either gives the transition as the input at which that decision turns
      middle = (1 - 512) * lsb;
      for (int k = 1; k < 2**BITS; k++) begin
        int bit_index, tries;
        bit_index = 0;
        while (!k[bit_index]) bit_index++;
        tries = 0;
        level = middle;
        forever begin
          convert(code);
          if (code == k || code == k - 1 || tries == 8) break;
          level += (k - code - 0.5) * lsb;
          tries++;
        end
        if (tries == 8) $fatal(1, "no conversion reads %0d or %0d", k - 1, k);
        middle = level + analog.turning[BITS - 1 - bit_index];
        $fdisplay(file, "%.6f", middle / lsb + 512);
        middle += lsb;
      end
    end else
      $fatal(1, "unknown mode %s", mode);

    $fclose(file);
    $display("done");
    $finish;
  end

endmodule
