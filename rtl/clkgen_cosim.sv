// clkgen_cosim: the d_cosim wrapper of clkgen for ngspice (Verilator).
//
// ngspice's vlnggen lists a Verilated module's ports in its own order, not in
// the order of the source, so the wrapper has exactly one input vector and one
// output vector. The d_cosim instance lists each vector's bits from the most
// significant down:
//   inputs  [ din[1] din[0] ]            = [ rst_n clk ]
//   outputs [ dout[9] dout[8] ... dout[0] ] = [ ph_rst ph_fs ph_cm ph_cmp ph_i2
//                                              ph_t5 ph_t4 ph_t3 ph_t2 ph_t1 ]
// (the shared object sets input bit (msb - index) and emits output bits from
// msb to lsb). cells/clkgen_cosim.spice holds the instance in this order.

module clkgen_cosim (
  input  logic [1:0] din,    // {rst_n, clk}
  output logic [9:0] dout    // ph[9:0]
);

  clkgen u_clkgen (
    .clk   (din[0]),
    .rst_n (din[1]),
    .ph    (dout)
  );

endmodule
