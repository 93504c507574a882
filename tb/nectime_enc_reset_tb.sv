// Reset test of the encoder: no output may be unknown after reset.
`timescale 1ps / 1fs

module nectime_enc_reset_tb;

  localparam real PERIOD = 10000.0;
  localparam real T_TEND = 3900.0;
  localparam real STEP   = 250.0;      // sampling grid
  localparam int  CYCLES = 12;
  localparam real T_END  = CYCLES * PERIOD;

  // RESET SCHEDULES (ps)
  // The first CLK rise is at 5 ns and its TEND at 8.9 ns.
  localparam real EDGE_ASSERT   = 1000.0;   // X to 0, clocks running
  localparam real EDGE_RELEASE  = 17000.0;  // between the second CLK rise and its TEND
  localparam real HELD_RELEASE  = 27000.0;  // low from time 0, three CLK rises and two TENDs seen
  localparam real EARLY_RELEASE = 2000.0;   // low from time 0, released before any CLK rise or TEND

  localparam int EDGE_SAMPLES  = int'((T_END - EDGE_ASSERT) / STEP);
  localparam int HELD_SAMPLES  = int'((T_END - HELD_RELEASE) / STEP);
  localparam int EARLY_SAMPLES = int'((T_END - EARLY_RELEASE) / STEP);

  // CLOCK AND MODEL
  logic clk = 1'b0;
  real dv = 0.0;
  real v_n = 0.0;
  logic done, sign, tend;
  logic [15:0] q;
  real t_decision;

  always #(PERIOD / 2.0) clk = ~clk;

  nectime_model #(.T_TEND(T_TEND)) model (
    .clk(clk), .dv(dv), .v_n(v_n), .done(done), .sign(sign), .q(q), .tend(tend),
    .t_decision(t_decision)
  );

  // Large, small, zero and negative inputs in turn
  int turn = 0;

  always @(negedge clk) begin
    case (turn % 4)
      0: dv = 20.0e-3;
      1: dv = 0.2e-3;
      2: dv = 0.0;
      default: dv = -3.0e-3;
    endcase
    turn++;
  end

  // ENCODERS UNDER THREE RESETS
  logic rst_edge;                 // unknown until asserted
  logic rst_held = 1'b0;          // low from time 0 with no edge
  logic rst_early = 1'b0;         // low from time 0 with no edge

  logic [2:0] sign_o;
  logic [3:0] mag [0:2];
  logic [2:0] valid;

  nectime_enc encoder_edge (
    .clk(clk), .tend(tend), .rst_n(rst_edge), .done(done), .sign(sign), .q(q),
    .sign_o(sign_o[0]), .mag(mag[0]), .valid(valid[0])
  );

  nectime_enc encoder_held (
    .clk(clk), .tend(tend), .rst_n(rst_held), .done(done), .sign(sign), .q(q),
    .sign_o(sign_o[1]), .mag(mag[1]), .valid(valid[1])
  );

  nectime_enc encoder_early (
    .clk(clk), .tend(tend), .rst_n(rst_early), .done(done), .sign(sign), .q(q),
    .sign_o(sign_o[2]), .mag(mag[2]), .valid(valid[2])
  );

  initial begin
    #(EDGE_ASSERT) rst_edge = 1'b0;
    #(EDGE_RELEASE - EDGE_ASSERT) rst_edge = 1'b1;
  end

  initial #(HELD_RELEASE) rst_held = 1'b1;
  initial #(EARLY_RELEASE) rst_early = 1'b1;

  // SAMPLING
  // A sample is counted once for each output (sign_o, mag, valid) that holds an X or Z bit.
  int unknowns [0:2];
  int samples [0:2];
  real start [0:2];
  real known_at [0:2];              // last unknown sample while reset is held from time 0

  function automatic int unknown_outputs(input int k);
    return $isunknown(sign_o[k]) + $isunknown(mag[k]) + $isunknown(valid[k]);
  endfunction

  task automatic sample(input int k);
    samples[k]++;
    unknowns[k] += unknown_outputs(k);
  endtask

  initial begin
    start[0] = EDGE_ASSERT;
    start[1] = HELD_RELEASE;
    start[2] = EARLY_RELEASE;
    for (int k = 0; k < 3; k++) begin
      unknowns[k] = 0;
      samples[k] = 0;
      known_at[k] = 0.0;
    end

    // Samples fall 1 ps after each grid point, clear of the reset and clock edges.
    #1;
    while ($realtime + STEP <= T_END) begin
      #(STEP);
      for (int k = 0; k < 3; k++)
        if ($realtime > start[k])
          sample(k);
        else if (unknown_outputs(k) > 0)
          known_at[k] = $realtime;
    end

    if (samples[0] != EDGE_SAMPLES || samples[1] != HELD_SAMPLES || samples[2] != EARLY_SAMPLES)
      $fatal(1, "reset test took %0d, %0d and %0d samples, planned %0d, %0d and %0d",
             samples[0], samples[1], samples[2], EDGE_SAMPLES, HELD_SAMPLES, EARLY_SAMPLES);

    $display("reset from unknown to 0 at %0.1f ns, released at %0.1f ns: %0d unknown outputs in %0d samples",
             EDGE_ASSERT / 1000.0, EDGE_RELEASE / 1000.0, unknowns[0], samples[0]);
    $display("reset low from time 0, released at %0.1f ns: %0d unknown outputs in %0d samples, the last unknown one under reset at %0.3f ns",
             HELD_RELEASE / 1000.0, unknowns[1], samples[1], known_at[1] / 1000.0);
    $display("reset low from time 0, released at %0.1f ns before any clock edge: %0d unknown outputs in %0d samples",
             EARLY_RELEASE / 1000.0, unknowns[2], samples[2]);
    $display("unknowns = %0d", unknowns[0] + unknowns[1] + unknowns[2]);
    $finish;
  end

  // WATCHDOG
  initial begin
    #(T_END + PERIOD);
    $fatal(1, "reset test ran past its end");
  end

endmodule
