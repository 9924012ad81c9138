`timescale 1ns / 1ps

// ideal sampler, capacitor DAC and comparator as seen from sar_logic
// the real-number model replaces this module with one of the same ports
module comparator_standin #(
  parameter real VREF = 1.2
) (
  input  real         vinp,
  input  real         vinn,
  input  logic        pd,
  input  logic        tsmp,
  input  logic        smp,
  input  logic        latch_clk,
  input  logic [17:0] up_b_p,
  input  logic [17:0] down_p,
  input  logic [17:0] up_b_n,
  input  logic [17:0] down_n,
  output logic        cmp
);

  localparam int UNITS = 512;

  // units of node i: 17 to 10 and 9 to 2 are the halves of bits 8 to 1, 1 the LSB unit, 0 the dummy
  function automatic int weight(int index);
    if (index < 2) return 1;
    return 1 << ((index >= 10 ? index - 9 : index - 1) - 1);
  endfunction

  // driven level of a node in units of vref, -1 when floating, contended or unknown
  function automatic int level(logic up_b, logic down);
    if (up_b === 1'b0 && down === 1'b0) return 1;
    if (up_b === 1'b1 && down === 1'b1) return 0;
    return -1;
  endfunction

  real held = 0.0;
  always @(negedge tsmp) held = vinp - vinn;

  // topn less topp, from the charge held at the sampling instant
  initial cmp = 1'b0;
  always @(posedge latch_clk) begin
    int p_units, n_units, p_level, n_level;
    bit driven;
    real difference;
    p_units = 0;
    n_units = 0;
    driven = 1;
    for (int i = 0; i < 18; i++) begin
      p_level = level(up_b_p[i], down_p[i]);
      n_level = level(up_b_n[i], down_n[i]);
      if (p_level < 0 || n_level < 0) driven = 0;
      p_units += weight(i) * p_level;
      n_units += weight(i) * n_level;
    end
    difference = held + VREF * (n_units - p_units) / UNITS;
    cmp <= #2 driven ? difference > 0.0 : 1'bx;
  end

endmodule
