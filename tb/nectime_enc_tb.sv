// Self-checking bench of the encoder, driven by the real-number model.
`timescale 1ps / 1fs

module nectime_enc_tb;

  // MODEL SETTINGS
  localparam real TAU       = 150.0;
  localparam real T_SAT     = 2300.0;
  localparam real V_KNEE    = 0.1;
  localparam real V_OS      = 0.4e-3;   // off zero, so inputs must be taken from the trip point
  localparam real T_LAUNCH  = 2300.0;
  localparam real T_D       = 50.0;
  localparam real T_CAPTURE = 190.0;
  localparam real T_DONEQ   = 190.0;
  localparam real T_TEND    = 3900.0;

  // SAMPLE POINTS AFTER THE CLK RISE
  localparam real PERIOD   = 10000.0;
  localparam real T_EARLY  = 1000.0;    // before any decision
  localparam real T_FROZEN = T_TEND - 50.0;
  localparam real T_SAMPLE = 4950.0;    // the consumer's sample at the CLK fall
  localparam real T_LATE   = 9500.0;    // capture latches cleared
  localparam real T_START  = 4900.0;    // first inputs, 0.1 ns before the first CLK rise
  localparam real T_CLEAR  = 50.0;      // reset assertion to its check

  // PLAN
  localparam int LEVELS        = 17;    // 0 to 16 taps fired
  localparam int RESET_CYCLES  = 10;
  localparam int BUBBLE_CYCLES = 2 * LEVELS * 17;
  localparam int ZERO_CYCLES   = 7;
  localparam int TEND_CYCLES   = 7;
  localparam int CYCLES  = RESET_CYCLES + BUBBLE_CYCLES + ZERO_CYCLES + TEND_CYCLES;
  localparam int ASSERTS = 4;
  localparam int PLANNED = 11 * CYCLES + 3 * ASSERTS + 32;

  // BENCH SIGNALS
  logic clk = 1'b0;
  logic rst_n;                          // left unknown, so its first fall is an edge
  real dv = V_OS;
  real v_n = 0.0;
  logic [15:0] flips = 16'd0;           // q bits inverted on the way to the encoder
  logic drop_tend = 1'b0;

  logic done, sign, tend;
  logic [15:0] q;
  real t_decision;

  logic [15:0] q_enc;
  logic tend_enc;
  logic sign_o, valid;
  logic [3:0] mag;

  always #(PERIOD / 2.0) clk = ~clk;

  nectime_model #(
    .TAU(TAU), .T_SAT(T_SAT), .V_KNEE(V_KNEE), .V_OS(V_OS), .T_LAUNCH(T_LAUNCH), .T_D(T_D),
    .T_D_SIGMA(0.0), .T_CAPTURE(T_CAPTURE), .T_DONEQ(T_DONEQ), .T_TEND(T_TEND)
  ) model (
    .clk(clk), .dv(dv), .v_n(v_n), .done(done), .sign(sign), .q(q), .tend(tend),
    .t_decision(t_decision)
  );

  // Bubbles and a lost TEND are made here, between the model and the encoder.
  assign q_enc = q ^ flips;
  assign tend_enc = tend & ~drop_tend;

  nectime_enc encoder (
    .clk(clk), .tend(tend_enc), .rst_n(rst_n), .done(done), .sign(sign), .q(q_enc),
    .sign_o(sign_o), .mag(mag), .valid(valid)
  );

  // EXPECTED CODES
  // Tap k (from 0) rises k + 2 tap delays after the launch, behind the dummy tap.
  function automatic real tap_time(input int k);
    return T_LAUNCH + (k + 2) * T_D;
  endfunction

  // Input from the trip point whose decision falls halfway between the last tap
  // that fires and the next, from t = t_sat + tau ln(V_knee / |x|). After tap 16 it
  // falls halfway to the deadline, where the captured DONE sets at TEND.
  function automatic real input_for(input int fired, input int polarity);
    real t;
    if (fired == 0)
      return V_OS + polarity * 2.0 * V_KNEE;
    if (fired == 16)
      t = 0.5 * (tap_time(15) + T_TEND - T_DONEQ);
    else
      t = 0.5 * (tap_time(fired - 1) + tap_time(fired));
    return V_OS + polarity * V_KNEE * $exp(-(t - T_SAT) / TAU);
  endfunction

  // Just past the deadline: decided, but too late for the captured DONE.
  function automatic real input_late(input int polarity);
    real t;
    t = T_TEND - T_DONEQ + 0.25 * T_D;
    return V_OS + polarity * V_KNEE * $exp(-(t - T_SAT) / TAU);
  endfunction

  function automatic logic [15:0] thermometer(input int fired);
    return 16'((17'd1 << fired) - 17'd1);
  endfunction

  function automatic logic [3:0] code_of(input int fired);
    return (fired == 0) ? 4'd15 : 4'(16 - fired);
  endfunction

  // CHECKS
  int checks = 0;
  int failures = 0;
  int cycle = 0;
  bit loaded_right;
  bit seen [0:1][0:15];

  task automatic fail(input string step, input string what);
    failures++;
    $display("FAIL cycle %0d %s: %s", cycle, step, what);
  endtask

  task automatic check_bit(input string step, input string name, input logic got, input logic want);
    checks++;
    if (got !== want)
      fail(step, $sformatf("%s is %b, expected %b", name, got, want));
  endtask

  // A bubble may cost one code, so mag is checked within slack of the clean code.
  task automatic check_mag(input string step, input logic [3:0] want, input int slack);
    checks++;
    if ($isunknown(mag) || (int'(mag) - int'(want) > slack) || (int'(want) - int'(mag) > slack))
      fail(step, $sformatf("mag is %b, expected %0d%s", mag, want, slack ? " within one code" : ""));
  endtask

  task automatic check_outputs(input string step, input logic sign_want, input logic [3:0] mag_want,
                               input int slack, input logic valid_want);
    int failures_before;
    failures_before = failures;
    check_bit(step, "sign_o", sign_o, sign_want);
    check_mag(step, mag_want, slack);
    check_bit(step, "valid", valid, valid_want);
    loaded_right = (failures == failures_before);
  endtask

  task automatic check_model(input string step, input logic done_want, input logic [15:0] taps_want);
    checks += 2;
    if (done !== done_want)
      fail(step, $sformatf("model done is %b, expected %b", done, done_want));
    if (q !== taps_want)
      fail(step, $sformatf("model q is %b, expected %b", q, taps_want));
  endtask

  // RESET RELEASE INSIDE A CYCLE
  real release_delay;
  event release_armed;

  always @(release_armed) begin
    #(release_delay) rst_n = 1'b1;
  end

  // ONE CYCLE
  // Inputs change in the CLK low phase before the cycle. The code comes straight from
  // the capture latches, so it is the zero bin before the decision and after the CLK
  // fall. VALID is high from TEND to the next CLK rise when this cycle loads, and low
  // otherwise. release_at is the reset release in ps after the CLK rise, negative for
  // none in this cycle.
  bit valid_held = 1'b0;

  task automatic run_cycle(input string label, input real dv_in, input logic [15:0] flips_in,
                           input bit lose_tend, input bit assert_reset, input real release_at,
                           input logic done_want, input logic [15:0] taps_want,
                           input logic sign_want, input logic [3:0] mag_want, input int slack);
    bit in_reset;
    bit loads;

    dv = dv_in;
    flips = flips_in;
    drop_tend = lose_tend;
    if (assert_reset) begin
      rst_n = 1'b0;
      #(T_CLEAR);
      check_outputs({label, ", reset asserted"}, 1'b0, 4'd0, 0, 1'b0);
      valid_held = 1'b0;
    end

    in_reset = (rst_n !== 1'b1);
    loads = !lose_tend && !(in_reset && (release_at < 0.0 || release_at > T_TEND));

    @(posedge clk);
    cycle++;
    if (release_at >= 0.0) begin
      release_delay = release_at;
      -> release_armed;
    end

    #(T_EARLY);
    check_outputs({label, ", before the decision"}, 1'b0, 4'd0, 0, 1'b0);

    // The model must have made the decision that the expected code assumes.
    #(T_FROZEN - T_EARLY);
    check_model({label, ", model before TEND"}, done_want, taps_want);

    #(T_SAMPLE - T_FROZEN);
    check_outputs({label, ", at the CLK fall"}, sign_want, mag_want, slack, loads);
    valid_held = loads;

    #(T_LATE - T_SAMPLE);
    check_outputs({label, ", after the CLK fall"}, 1'b0, 4'd0, 0, valid_held);
  endtask

  // CYCLE KINDS
  task automatic decided(input string label, input int fired, input int polarity,
                         input logic [15:0] bubble, input bit assert_reset, input real release_at);
    logic sign_want;
    sign_want = (polarity > 0);
    run_cycle($sformatf("%s, %0d taps %s, flips %h", label, fired, (polarity > 0) ? "+" : "-", bubble),
              input_for(fired, polarity), bubble, 1'b0, assert_reset, release_at,
              1'b1, thermometer(fired), sign_want, code_of(fired), (bubble != 16'd0));
    if (loaded_right && bubble == 16'd0 && !assert_reset && release_at < 0.0)
      seen[sign_want][code_of(fired)] = 1'b1;
  endtask

  task automatic zero_bin(input string label, input real dv_in, input logic [15:0] bubble,
                          input logic [15:0] taps_want);
    run_cycle({label, ", zero bin"}, dv_in, bubble, 1'b0, 1'b0, -1.0, 1'b0, taps_want,
              1'b0, 4'd0, 0);
  endtask

  task automatic no_tend(input string label, input int fired, input int polarity);
    run_cycle($sformatf("%s, %0d taps %s", label, fired, (polarity > 0) ? "+" : "-"),
              input_for(fired, polarity), 16'd0, 1'b1, 1'b0, -1.0, 1'b1, thermometer(fired),
              (polarity > 0), code_of(fired), 0);
  endtask

  // SEQUENCE
  initial begin
    if (tap_time(0) + T_D / 2.0 <= T_SAT || 0.5 * (tap_time(15) + T_TEND - T_DONEQ) + T_CAPTURE >= T_TEND)
      $fatal(1, "model settings leave no tap window for the expected codes");

    // Reset from unknown, released between a CLK rise and its TEND
    #(T_START);
    decided("reset from unknown", 5, 1, 16'd0, 1'b1, -1.0);
    decided("released at 2 ns", 8, -1, 16'd0, 1'b0, 2000.0);
    decided("after release", 3, 1, 16'd0, 1'b0, -1.0);

    // Every level of both signs, clean and with each single flipped bit
    for (int fired = 0; fired < LEVELS; fired++)
      for (int polarity = -1; polarity <= 1; polarity += 2) begin
        decided("level", fired, polarity, 16'd0, 1'b0, -1.0);
        for (int bit_index = 0; bit_index < 16; bit_index++)
          decided("level", fired, polarity, 16'd1 << bit_index, 1'b0, -1.0);
      end

    // Zero bin: no decision, stray taps without a captured DONE, a decision past the deadline
    decided("before zero", 4, 1, 16'd0, 1'b0, -1.0);
    zero_bin("zero after +", V_OS, 16'd0, 16'd0);
    decided("before zero", 16, -1, 16'd0, 1'b0, -1.0);
    zero_bin("zero after -", V_OS, 16'd0, 16'd0);
    zero_bin("zero with stray taps", V_OS, 16'h00ff, 16'd0);
    zero_bin("past the deadline +", input_late(1), 16'd0, 16'd0);
    zero_bin("past the deadline -", input_late(-1), 16'd0, 16'd0);

    // Lost TEND, once and twice
    decided("before lost TEND", 6, 1, 16'd0, 1'b0, -1.0);
    no_tend("lost TEND", 9, -1);
    decided("after lost TEND", 9, -1, 16'd0, 1'b0, -1.0);
    no_tend("lost TEND", 2, 1);
    no_tend("second lost TEND", 4, -1);
    decided("after two lost TENDs", 4, -1, 16'd0, 1'b0, -1.0);
    decided("after two lost TENDs", 14, 1, 16'd0, 1'b0, -1.0);

    // Resets released at other points of the cycle
    decided("released at 0.2 ns", 11, 1, 16'd0, 1'b1, 200.0);
    decided("after release", 7, -1, 16'd0, 1'b0, -1.0);
    decided("reset held", 7, 1, 16'd0, 1'b1, -1.0);
    decided("released at 3.5 ns", 13, -1, 16'd0, 1'b0, 3500.0);
    decided("after release", 13, 1, 16'd0, 1'b0, -1.0);
    decided("released at 7 ns", 2, 1, 16'd0, 1'b1, 7000.0);
    decided("after release", 15, -1, 16'd0, 1'b0, -1.0);

    // Code coverage
    for (int s = 0; s < 2; s++)
      for (int m = 0; m < 16; m++) begin
        checks++;
        if (!seen[s][m]) begin
          failures++;
          $display("FAIL coverage: sign_o %0d mag %0d never loaded right from a decision", s, m);
        end
      end

    if (cycle != CYCLES || checks != PLANNED)
      $fatal(1, "encoder bench ran %0d cycles and %0d checks, planned %0d and %0d",
             cycle, checks, CYCLES, PLANNED);
    $display("cycles = %0d", cycle);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // WATCHDOG
  initial begin
    #(PERIOD * (CYCLES + 5));
    $fatal(1, "encoder bench stopped at cycle %0d of %0d", cycle, CYCLES);
  end

endmodule
