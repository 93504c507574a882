// Sign and log-magnitude encoder for the frozen taps of the soft comparator.
module nectime_enc (
  input  logic        clk,
  input  logic        tend,
  input  logic        rst_n,
  input  logic        done,
  input  logic        sign,
  input  logic [15:0] q,       // q[0] is the first tap
  output logic        sign_o,
  output logic [3:0]  mag,
  output logic        valid
);

  // CAPTURE REGISTER
  // The frozen taps, DONE and SIGN are registered at TEND as they are, and the tap count
  // follows the register. A decision just before the deadline leaves Q settled only about
  // 0.2 ns before TEND, far less than the count takes.
  logic        done_r;
  logic        sign_r;
  logic [15:0] q_r;

  always_ff @(posedge tend or negedge rst_n) begin
    if (!rst_n) begin
      done_r <= 1'b0;
      sign_r <= 1'b0;
      q_r    <= 16'd0;
    end else begin
      done_r <= done;
      sign_r <= sign;
      q_r    <= q;
    end
  end

  // TAP COUNT
  // Counting ones rather than finding the first zero keeps a bubble to one code.
  logic [4:0] ones;
  logic [3:0] mag_count;

  always_comb begin
    ones = 5'd0;
    for (int i = 0; i < 16; i++)
      ones = ones + {4'd0, q_r[i]};
  end

  // 16 - ones, held at 15 when no tap has fired
  assign mag_count = (ones == 5'd0) ? 4'd15 : 4'd0 - ones[3:0];

  // CODE
  // No decision by TEND is the zero bin (mag 0, sign 0).
  assign sign_o = done_r & sign_r;
  assign mag    = done_r ? mag_count : 4'd0;

  // VALID FLAG
  // TEND makes loaded differ from cleared and CLK copies loaded into cleared, so valid
  // only tells which edge came last. No reset release or lost TEND can leave it inverted.
  // Both flops cross between the CLK and TEND domains. The path into loaded gets the
  // CLK-to-TEND delay (about 2 ns) and the path into cleared the rest of the cycle.
  logic loaded;
  logic cleared;

  always_ff @(posedge tend or negedge rst_n) begin
    if (!rst_n)
      loaded <= 1'b0;
    else
      loaded <= ~cleared;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      cleared <= 1'b0;
    else
      cleared <= loaded;
  end

  assign valid = loaded ^ cleared;

endmodule
