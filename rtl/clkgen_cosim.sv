// Clock generator wrapper for d_cosim
// Keep one input vector and one output vector: vlnggen reorders ports.
module clkgen_cosim (
  input  logic [1:0]  din,
  output logic [10:0] dout
);

  clkgen u_clkgen (
    .clk   (din[0]),
    .rst_n (din[1]),
    .ph    (dout)
  );

endmodule
