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

  // TAP COUNT
  // Counting ones rather than finding the first zero keeps a bubble to one code.
  logic [4:0] ones;
  logic [3:0] mag_next;

  always_comb begin
    ones = 5'd0;
    for (int i = 0; i < 16; i++)
      ones = ones + {4'd0, q[i]};
  end

  // 16 - ones, held at 15 when no tap has fired
  assign mag_next = (ones == 5'd0) ? 4'd15 : 4'd0 - ones[3:0];

  // CODE REGISTER
  // No decision by TEND is the zero bin (mag 0, sign 0).
  always_ff @(posedge tend or negedge rst_n) begin
    if (!rst_n) begin
      sign_o <= 1'b0;
      mag    <= 4'd0;
    end else if (done) begin
      sign_o <= sign;
      mag    <= mag_next;
    end else begin
      sign_o <= 1'b0;
      mag    <= 4'd0;
    end
  end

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
