// Encoder with one input and one output vector, for ngspice d_cosim under Verilator.
module nectime_cosim (
  input  logic [20:0] digital_in,   // {clk, tend, rst_n, done, sign, q[15:0]}
  output logic [5:0]  digital_out   // {sign_o, mag[3:0], valid}
);

  // The ngspice shim built by vlnggen reorders separate ports, so the encoder is
  // reached through these two vectors. The first node of a d_cosim bracket is the MSB.
  nectime_enc encoder (
    .clk    (digital_in[20]),
    .tend   (digital_in[19]),
    .rst_n  (digital_in[18]),
    .done   (digital_in[17]),
    .sign   (digital_in[16]),
    .q      (digital_in[15:0]),
    .sign_o (digital_out[5]),
    .mag    (digital_out[4:1]),
    .valid  (digital_out[0])
  );

endmodule
