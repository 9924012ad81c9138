`timescale 1ps / 1ps

module sar_model #(parameter string PARAMETERS = "model.txt") (
  input  logic        sample,
  input  logic        latch_clk,
  input  logic [17:0] up_b_p,
  input  logic [17:0] down_p,
  input  logic [17:0] up_b_n,
  input  logic [17:0] down_n,
  input  real         vinp,
  input  real         vinn,
  input  real         slope_p,
  input  real         slope_n,
  output logic        cmp
);

  localparam int NODES = 36;
  localparam int POINTS = 256;
  localparam real BOLTZMANN = 1.380649e-23;

  // parameters from the block runs
  real vref, kelvin;
  real c_top_p[NODES], c_top_n[NODES], c_node[NODES];
  real c_total_p, c_total_n, c_between, c_input;
  real offset, attenuation, noise_rms;
  real ron_volts[POINTS], ron_group[POINTS], ron_leg[POINTS];
  int  ron_points;
  int  seed;
  bit  noisy;

  // state of the plates
  real bottom[NODES], held[NODES];
  real top_p, top_n, kt_p, kt_n;
  real track_start, start[NODES];
  bit  sampled;

  function automatic int units(int node);
    int index;
    index = node % 18;
    if (index <= 1) return 1;
    if (index <= 9) return 1 << (index - 2);
    return 1 << (index - 10);
  endfunction

  function automatic real interpolate(bit leg, real volts);
    int k;
    real share, low, high;
    k = 0;
    while (k < ron_points - 2 && ron_volts[k + 1] < volts) k++;
    share = (volts - ron_volts[k]) / (ron_volts[k + 1] - ron_volts[k]);
    share = share < 0 ? 0 : share > 1 ? 1 : share;
    low = leg ? ron_leg[k] : ron_group[k];
    high = leg ? ron_leg[k + 1] : ron_group[k + 1];
    return low + share * (high - low);
  endfunction

  // one leg per 16 units, and one leg for a smaller node; ron_group is the 8-leg node
  function automatic real resistance(int node, real volts);
    int legs;
    legs = units(node) / 16;
    if (legs == 0) return interpolate(1, volts);
    return interpolate(0, volts) * 8.0 / legs;
  endfunction

  function automatic real normal();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // nominal set when no file is named: an ideal split array of the drawn unit, no offset, no noise
  localparam real UNIT = 2.6e-15;
  localparam real RON_GROUP = 250.0;

  task automatic nominal();
    vref = 1.2;
    kelvin = 300.15;
    for (int k = 0; k < NODES; k++) begin
      c_node[k] = units(k) * UNIT;
      c_top_p[k] = k < 18 ? c_node[k] : 0;
      c_top_n[k] = k < 18 ? 0 : c_node[k];
    end
    c_total_p = 512 * UNIT;
    c_total_n = 512 * UNIT;
    c_between = 0;
    c_input = 0;
    ron_points = 2;
    ron_volts[0] = 0;
    ron_volts[1] = vref;
    foreach (ron_group[k]) begin
      ron_group[k] = RON_GROUP;
      ron_leg[k] = 8 * RON_GROUP;
    end
  endtask

  task automatic read_file();
    int file, count, index;
    string name;
    real value;

    file = $fopen(PARAMETERS, "r");
    if (file == 0) $fatal(1, "cannot open %s", PARAMETERS);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %d %f\n", name, index, value);
      if (count != 3) $fatal(1, "%s: bad line near %s", PARAMETERS, name);
      if (name == "vref") vref = value;
      else if (name == "kelvin") kelvin = value;
      else if (name == "c_top_p") c_top_p[index] = value;
      else if (name == "c_top_n") c_top_n[index] = value;
      else if (name == "c_node") c_node[index] = value;
      else if (name == "c_total_p") c_total_p = value;
      else if (name == "c_total_n") c_total_n = value;
      else if (name == "c_between") c_between = value;
      else if (name == "c_input") c_input = value;
      else if (name == "offset") offset = value;
      else if (name == "attenuation") attenuation = value;
      else if (name == "noise_rms") noise_rms = value;
      else if (name == "seed") seed = index;
      else if (name == "noisy") noisy = index != 0;
      else if (name == "ron") begin
        ron_volts[ron_points] = value;
        count = $fscanf(file, "%f %f\n", ron_group[ron_points], ron_leg[ron_points]);
        if (count != 2) $fatal(1, "%s: bad on-resistance line", PARAMETERS);
        ron_points++;
      end
      else $fatal(1, "%s: unknown parameter %s", PARAMETERS, name);
    end
    $fclose(file);
  endtask

  // parameters
  initial begin
    foreach (c_top_p[k]) begin
      c_top_p[k] = -1;
      c_top_n[k] = -1;
      c_node[k] = -1;
    end
    c_total_p = -1;
    c_total_n = -1;
    c_between = -1;
    c_input = -1;
    vref = -1;
    kelvin = -1;
    offset = 0;
    attenuation = 1;
    noise_rms = 0;
    ron_points = 0;
    seed = 1;
    noisy = 0;

    if (PARAMETERS == "") nominal();
    else read_file();

    foreach (c_node[k])
      if (c_top_p[k] < 0 || c_top_n[k] < 0 || c_node[k] < 0) $fatal(1, "node %0d has no capacitance", k);
    if (c_total_p <= 0 || c_total_n <= 0 || c_between < 0 || c_input < 0) $fatal(1, "top-plate capacitance missing");
    if (vref <= 0 || kelvin <= 0) $fatal(1, "vref or temperature missing");
    if (ron_points < 2) $fatal(1, "on-resistance table missing");
    sampled = 0;
    track_start = 0;
    foreach (bottom[k]) bottom[k] = 0;
  end

  // track from the plates' last state; each node then settles towards its input with
  // tau = R(v) C, and for a settled node what is left is the lag tau dv/dt
  always @(posedge sample) begin : tracking
    track_start = $realtime * 1e-12;
    foreach (start[k]) start[k] = bottom[k];
  end

  // sampling instant: each node holds v(t) less R(v) C dv/dt and what is left of its first step,
  // the top plates take kT/C
  always @(negedge sample) begin : sampling
    real volts, slope, tau, window;
    window = $realtime * 1e-12 - track_start;
    for (int k = 0; k < NODES; k++) begin
      volts = k < 18 ? vinp : vinn;
      slope = k < 18 ? slope_p : slope_n;
      tau = resistance(k, volts) * c_node[k];
      held[k] = volts - slope * tau + (start[k] - volts + slope * (window + tau)) * $exp(-window / tau);
      bottom[k] = held[k];
    end
    kt_p = noisy ? normal() * $sqrt(BOLTZMANN * kelvin / (c_total_p + c_input)) : 0;
    kt_n = noisy ? normal() * $sqrt(BOLTZMANN * kelvin / (c_total_n + c_input)) : 0;
    sampled = 1;
    settle();
  end

  // bottom plates follow their drivers; a node with neither driver on keeps its charge
  // the drivers are read 1 ps after they change, because in a zero-delay gate netlist the pull-up
  // and pull-down of a node that goes from vref to avss can differ for a delta cycle
  always @(up_b_p or down_p or up_b_n or down_n) begin
    #1;
    if (sampled) begin
      for (int k = 0; k < 18; k++) begin
        bottom[k] = drive(up_b_p[k], down_p[k], bottom[k]);
        bottom[k + 18] = drive(up_b_n[k], down_n[k], bottom[k + 18]);
      end
      settle();
    end
  end

  always @(posedge sample) sampled = 0;

  function automatic real drive(logic up_b, logic down, real present);
    if ((^{up_b, down}) === 1'bx) $fatal(1, "unknown driver at %0t", $realtime);
    if (!up_b && !down) return vref;
    if (up_b && down) return 0.0;
    if (up_b && !down) return present;
    $fatal(1, "pull-up and pull-down on together");
    return present;
  endfunction

  // each floating top plate against its level at the sampling instant, from the charge that the
  // nodes move onto it and the coupling between the plates; shift moves the sampled differential
  // input, for the level at which a decision turns
  function automatic real plate(bit negative, real shift);
    real charge_p, charge_n, total_p, total_n, determinant, moved;
    charge_p = 0;
    charge_n = 0;
    for (int k = 0; k < NODES; k++) begin
      moved = held[k] + (k < 18 ? shift / 2 : -shift / 2);
      charge_p += c_top_p[k] * (bottom[k] - moved);
      charge_n += c_top_n[k] * (bottom[k] - moved);
    end
    total_p = c_total_p + c_input;
    total_n = c_total_n + c_input;
    determinant = total_p * total_n - c_between * c_between;
    if (negative) return kt_n + (charge_n * total_p + charge_p * c_between) / determinant;
    return kt_p + (charge_p * total_n + charge_n * c_between) / determinant;
  endfunction

  task automatic settle();
    top_p = plate(0, 0);
    top_n = plate(1, 0);
  endtask

  // topn is the positive input; the offset is stated at the converter input
  // turning[d] is the input, less the sampled one, at which decision d would turn
  real turning[10];
  int  decisions;

  always @(negedge sample) decisions = 0;

  always @(posedge latch_clk) begin : decision
    real residue, gain;
    residue = top_n - top_p - offset * attenuation;
    gain = plate(1, 1e-3) - plate(0, 1e-3) - (top_n - top_p);
    if (decisions < 10) turning[decisions] = -residue / gain * 1e-3;
    decisions++;
    if (noisy) residue += normal() * noise_rms;
    cmp = residue > 0;
  end

  initial cmp = 0;

endmodule
