// Real-number model of the comparator, done detector, delay line and capture latches.
`timescale 1ps / 1fs

module nectime_model #(
  parameter real TAU       = 150.0,   // latch time constant, ps
  parameter real T_SAT     = 2300.0,  // decision time far above the knee, ps after CLK
  parameter real V_KNEE    = 0.1,     // input at which the latch leaves its linear range, V
  parameter real V_OS      = 0.0,     // trip point in continuous operation, V
  parameter real T_LAUNCH  = 2300.0,  // tap k rises at T_LAUNCH + (k + 1) T_D, ps after CLK
  parameter real T_D       = 50.0,    // tap delay, ps
  parameter real T_D_SIGMA = 0.0,     // per-tap delay error, ps rms
  parameter real T_CAPTURE = 190.0,   // DONE to frozen taps, ps
  parameter real T_DONEQ   = 190.0,   // DONE to the captured DONE at the encoder, ps
  parameter real T_TEND    = 3900.0,  // TEND after CLK, ps
  parameter integer SEED   = 1
) (
  input  logic        clk,
  input  real         dv,           // V_FB - V_REF, V
  input  real         v_n,          // input-referred noise sample for this cycle, V
  output logic        done,
  output logic        sign,
  output logic [15:0] q,
  output logic        tend,
  output real         t_decision    // ps after CLK, for the bench
);

  localparam real HALF_PERIOD = 5000.0;

  // TAP TIMES
  // Each tap delay carries its own fixed error, drawn once.
  real tap_time [0:15];
  integer seed = SEED;

  initial begin
    real edge_time;
    edge_time = T_LAUNCH + T_D;
    for (int k = 0; k < 16; k++) begin
      edge_time = edge_time + T_D + T_D_SIGMA * $dist_normal(seed, 0, 1000) / 1000.0;
      tap_time[k] = edge_time;
    end
  end

  // DECISION TIME
  // t = t_sat + tau ln(V_knee / |x|) below the knee, t_sat above it.
  function automatic real decision_time(input real x);
    real magnitude;
    magnitude = (x < 0.0) ? -x : x;
    if (magnitude >= V_KNEE)
      return T_SAT;
    if (magnitude < 1.0e-12)
      return 1.0e9;
    return T_SAT + TAU * $ln(V_KNEE / magnitude);
  endfunction

  // ONE CYCLE
  // TEND cuts the capture strobe, and the captured DONE sets after every Q of its
  // strobe, so a decision is captured whole when the captured DONE sets by TEND and
  // not at all after that.
  real x;
  logic [15:0] frozen;
  logic captured;

  initial begin
    done = 1'b0;
    sign = 1'b0;
    q = 16'd0;
    tend = 1'b0;
    t_decision = 0.0;
  end

  always @(posedge clk) begin
    x = dv - V_OS + v_n;
    t_decision = decision_time(x);
    captured = (t_decision + T_DONEQ <= T_TEND);
    for (int k = 0; k < 16; k++)
      frozen[k] = (tap_time[k] <= t_decision);
    fork
      begin
        #(T_TEND) tend = 1'b1;
      end
      begin
        if (captured) begin
          #(t_decision + T_CAPTURE) q = frozen;
        end
      end
      begin
        if (t_decision < HALF_PERIOD) begin
          #(t_decision) sign = (x > 0.0);
        end
      end
      begin
        if (captured) begin
          #(t_decision + T_DONEQ) done = 1'b1;
        end
      end
    join_none
  end

  // RESET PHASE
  always @(negedge clk) begin
    done = 1'b0;
    sign = 1'b0;
    q = 16'd0;
    tend = 1'b0;
  end

endmodule
