module sar_core (
  input  logic        clk,
  input  logic        pd,
  input  logic        cmp,
  output logic [9:0]  data,
  output logic        valid,
  output logic        latch_clk,
  output logic        sample,
  output logic        track,
  output logic [17:0] up_b_p,
  output logic [17:0] down_p,
  output logic [17:0] up_b_n,
  output logic [17:0] down_n
);

  // pd clears every flop, and its release reaches the sequencer only through the synchroniser
  logic clear_b;
  assign clear_b = ~pd;

  // release synchroniser
  logic [1:0] sync;
  logic       run;

  always_ff @(posedge clk or negedge clear_b)
    if (!clear_b) sync <= '0;
    else    sync <= {sync[0], 1'b1};

  assign run = sync[1];

  // sequencer
  logic       awake, conv, decide;
  logic [3:0] count;
  logic       next_awake;
  logic [3:0] next_count;

  assign next_awake = run && (awake || count == 4'd15);
  assign next_count = run ? count + 4'd1 : 4'd0;

  always_ff @(posedge clk or negedge clear_b)
    if (!clear_b) begin
      awake  <= 1'b0;
      count  <= 4'd0;
      track  <= 1'b0;
      conv   <= 1'b0;
      decide <= 1'b0;
      valid  <= 1'b0;
    end else begin
      awake  <= next_awake;
      count  <= next_count;
      track  <= sync[0] && !(next_awake && next_count >= 4'd5);
      conv   <= next_awake && next_count >= 4'd5;
      decide <= next_awake && next_count >= 4'd5 && next_count < 4'd15;
      valid  <= next_awake && next_count == 4'd15;
    end

  // the decide flop changes only while clk is high, so the gate cannot glitch
  assign latch_clk = decide & ~clk;

  // sampling instant on the falling edge in cycle 4, half a cycle before the plates reset,
  // so the top-plate switches are fully open before any bottom plate moves
  // outside a conversion the top-plate switches stay closed, which holds both top plates on vcm,
  // and so at avss while pd holds the bias off
  logic gap;

  always_ff @(negedge clk or negedge clear_b)
    if (!clear_b) gap <= 1'b0;
    else    gap <= awake && count == 4'd4;

  assign sample = ~conv & ~gap;

  // successive approximation register
  // decision[k] is the bit that switched DAC bit k (k = 0 is the LSB unit), rejected[k] its complement
  logic [8:0] decision, rejected;

  always_ff @(posedge clk or negedge clear_b)
    if (!clear_b) begin
      decision <= '0;
      rejected <= '0;
    end else if (track) begin
      decision <= '0;
      rejected <= '0;
    end else if (conv) begin
      for (int k = 0; k <= 8; k++)
        if (count == 4'(13 - k)) begin
          decision[k] <= cmp;
          rejected[k] <= ~cmp;
        end
    end

  // output register
  always_ff @(posedge clk or negedge clear_b)
    if (!clear_b) data <= '0;
    else if (awake && count == 4'd14) data <= {decision, cmp};

  // bottom-plate drivers
  // a node at vref has up_b = 0 and down = 0, at avss up_b = 1 and down = 1, floating up_b = 1 and down = 0
  // every output is a gate of flops of which exactly one changes on any edge, to keep the drivers glitch-free
  // the wait after the release tracks the input, so the first track starts with the bottom plates
  // already on it and no plate jumps by the input's common mode
  logic idle;
  assign idle = ~run;

  always_comb begin
    up_b_p[0] = ~conv;
    down_p[0] = idle;
    up_b_n[0] = ~conv;
    down_n[0] = idle;
    for (int k = 0; k <= 8; k++) begin
      up_b_p[k + 1] = ~(conv & decision[k]);
      down_p[k + 1] = idle | (conv & ~decision[k]);
      up_b_n[k + 1] = ~(conv & rejected[k]);
      down_n[k + 1] = idle | (conv & ~rejected[k]);
    end
    for (int k = 1; k <= 8; k++) begin
      up_b_p[k + 9] = ~(conv & ~rejected[k]);
      down_p[k + 9] = idle | (conv & rejected[k]);
      up_b_n[k + 9] = ~(conv & ~decision[k]);
      down_n[k + 9] = idle | (conv & decision[k]);
    end
  end

endmodule

module sar_logic (
  input  logic        clk,
  input  logic        pd,
  input  logic        cmp,
  output logic [9:0]  data,
  output logic        valid,
  output logic        latch_clk,
  output logic        tsmp,
  output logic        smp,
  output logic        smp_b,
  output logic [17:0] up_b_p,
  output logic [17:0] down_p,
  output logic [17:0] up_b_n,
  output logic [17:0] down_n
);

  logic        clk_in, pd_in, cmp_in;
  logic [9:0]  data_out;
  logic        valid_out, latch_clk_out, sample_out, track_out, smp_on, smp_off;
  logic [17:0] up_b_p_out, down_p_out, up_b_n_out, down_n_out;

  sar_core core (
    .clk(clk_in), .pd(pd_in), .cmp(cmp_in),
    .data(data_out), .valid(valid_out), .latch_clk(latch_clk_out), .sample(sample_out), .track(track_out),
    .up_b_p(up_b_p_out), .down_p(down_p_out), .up_b_n(up_b_n_out), .down_n(down_n_out)
  );

  // port buffers
  sky130_fd_sc_hd__buf_2 buffer_clk (.A(clk), .X(clk_in));
  sky130_fd_sc_hd__buf_2 buffer_pd (.A(pd), .X(pd_in));
  sky130_fd_sc_hd__buf_2 buffer_cmp (.A(cmp), .X(cmp_in));
  sky130_fd_sc_hd__buf_2 buffer_valid (.A(valid_out), .X(valid));
  sky130_fd_sc_hd__buf_2 buffer_latch_clk (.A(latch_clk_out), .X(latch_clk));
  sky130_fd_sc_hd__buf_2 buffer_tsmp (.A(sample_out), .X(tsmp));

  // the input switches follow the tsmp pin through one more gate, so they close after the top-plate
  // switches and open after them; track keeps them open while tsmp holds the top plates outside a conversion
  sky130_fd_sc_hd__and2_1 gate_smp (.A(tsmp), .B(track_out), .X(smp_on));
  sky130_fd_sc_hd__nand2_1 gate_smp_b (.A(tsmp), .B(track_out), .Y(smp_off));
  sky130_fd_sc_hd__buf_2 buffer_smp (.A(smp_on), .X(smp));
  sky130_fd_sc_hd__buf_2 buffer_smp_b (.A(smp_off), .X(smp_b));

  for (genvar i = 0; i < 10; i++) begin : data_buffers
    sky130_fd_sc_hd__buf_2 buffer (.A(data_out[i]), .X(data[i]));
  end

  for (genvar i = 0; i < 18; i++) begin : driver_buffers
    sky130_fd_sc_hd__buf_2 buffer_up_b_p (.A(up_b_p_out[i]), .X(up_b_p[i]));
    sky130_fd_sc_hd__buf_2 buffer_down_p (.A(down_p_out[i]), .X(down_p[i]));
    sky130_fd_sc_hd__buf_2 buffer_up_b_n (.A(up_b_n_out[i]), .X(up_b_n[i]));
    sky130_fd_sc_hd__buf_2 buffer_down_n (.A(down_n_out[i]), .X(down_n[i]));
  end

endmodule
