// Model sweep: one input error a clock cycle through the model and the project's encoder.
`timescale 1ps / 1fs

module nectime_model_sweep;

  parameter real TAU       = 150.0;
  parameter real T_SAT     = 2300.0;
  parameter real V_KNEE    = 0.1;
  parameter real V_OS      = 0.0;
  parameter real T_LAUNCH  = 2300.0;
  parameter real T_D       = 50.0;
  parameter real T_D_SIGMA = 0.0;
  parameter real T_CAPTURE = 190.0;
  parameter real T_DONEQ   = 190.0;
  parameter real T_TEND    = 3900.0;
  parameter integer SEED   = 1;

  localparam real PERIOD = 10000.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  real         dv = 0.0;
  real         v_n = 0.0;
  logic        done;
  logic        sign;
  logic [15:0] q;
  logic        tend;
  real         t_decision;
  logic        sign_o;
  logic [3:0]  mag;
  logic        valid;

  nectime_model #(
    .TAU(TAU), .T_SAT(T_SAT), .V_KNEE(V_KNEE), .V_OS(V_OS), .T_LAUNCH(T_LAUNCH), .T_D(T_D),
    .T_D_SIGMA(T_D_SIGMA), .T_CAPTURE(T_CAPTURE), .T_DONEQ(T_DONEQ), .T_TEND(T_TEND), .SEED(SEED)
  ) model (
    .clk(clk), .dv(dv), .v_n(v_n), .done(done), .sign(sign), .q(q), .tend(tend), .t_decision(t_decision)
  );

  nectime_enc encoder (
    .clk(clk), .tend(tend), .rst_n(rst_n), .done(done), .sign(sign), .q(q),
    .sign_o(sign_o), .mag(mag), .valid(valid)
  );

  // INPUTS
  // Each line holds dV and v_n in volts. Reset is released inside the first evaluation, as
  // in the channel benches, and the code is printed at the CLK fall, where a consumer
  // samples it.
  string path;
  integer file;
  integer count;

  initial begin
    if (!$value$plusargs("inputs=%s", path)) begin
      $display("error: no +inputs=FILE");
      $finish;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("error: cannot open %s", path);
      $finish;
    end
    while ($fscanf(file, "%f %f", dv, v_n) == 2) begin
      #(PERIOD / 2);
      clk = 1'b1;
      #(1000.0) rst_n = 1'b1;
      #(PERIOD / 2 - 1000.0);
      $display("code %.7f %0d %0d %0d", dv, sign_o, mag, valid);
      clk = 1'b0;
      #(PERIOD / 2);
    end
    $fclose(file);
    $finish;
  end

endmodule
