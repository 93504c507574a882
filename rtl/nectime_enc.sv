// Sign and log-magnitude decode of the capture latches, with a valid flag on TEND.
module nectime_enc (
  input  logic        clk,
  input  logic        tend,
  input  logic        rst_n,
  input  logic        done,     // captured DONE, set after every Q of its strobe
  input  logic        sign,
  input  logic [15:0] q,        // q[0] is the first tap
  output logic        sign_o,
  output logic [3:0]  mag,
  output logic        valid
);

  // The code is decoded straight from the capture latches, which hold from the
  // decision until the line clears after the CLK fall. A register at TEND would put
  // its clock tree and clock-to-Q in front of the decode, and the code must settle
  // within 1.2 ns of TEND.

  // BUBBLE VOTE
  // Each tap takes the majority of itself and its two neighbours, with a zero above the
  // last tap. A single flipped bit then leaves a clean thermometer, one tap longer or
  // shorter at most. Tap 1 needs no vote of its own, because one tap and no tap both
  // read MAG 15.
  function automatic logic majority(input logic a, input logic b, input logic c);
    return (a & b) | (b & c) | (a & c);
  endfunction

  logic [16:0] padded;
  logic [15:1] voted;

  assign padded = {1'b0, q};

  for (genvar i = 1; i < 16; i++) begin : vote
    assign voted[i] = majority(padded[i - 1], padded[i], padded[i + 1]);
  end

  // THERMOMETER TO BINARY
  // last is the index of the last voted one, read off the thermometer without a
  // priority chain: bit 3 is tap 9, bit 2 tap 5 without tap 9 or tap 13, and so on.
  // No tap fired leaves last at 0, the same as one tap.
  logic [3:0] last;

  assign last[3] = voted[8];
  assign last[2] = (voted[4] & ~voted[8]) | voted[12];
  assign last[1] = (voted[2] & ~voted[4]) | (voted[6] & ~voted[8]) | (voted[10] & ~voted[12])
                 | voted[14];
  assign last[0] = (voted[1] & ~voted[2]) | (voted[3] & ~voted[4]) | (voted[5] & ~voted[6])
                 | (voted[7] & ~voted[8]) | (voted[9] & ~voted[10]) | (voted[11] & ~voted[12])
                 | (voted[13] & ~voted[14]) | voted[15];

  // CODE
  // MAG = min(15, 16 - taps) = 15 - last. No captured DONE is the zero bin.
  assign mag    = done ? ~last : 4'd0;
  assign sign_o = done & sign;

  // RESET
  // Passed through always_comb, which runs once at time zero after the flops wait on
  // it, so that a reset held low from time zero still reaches them in simulation.
  logic reset_n;

  always_comb reset_n = rst_n;

  // VALID FLAG
  // TEND makes loaded differ from cleared and CLK copies loaded into cleared, so valid
  // only tells which edge came last. No reset release or lost TEND can leave it inverted.
  logic loaded;
  logic cleared;

  always_ff @(posedge tend or negedge reset_n) begin
    if (!reset_n)
      loaded <= 1'b0;
    else
      loaded <= ~cleared;
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)
      cleared <= 1'b0;
    else
      cleared <= loaded;
  end

  assign valid = loaded ^ cleared;

endmodule
