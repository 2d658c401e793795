# Clock generator pins
# Keep the five sampling phases side by side and in order on one edge, so
# that their flops, output buffers and port wires come out alike.
set_io_pin_constraint -pin_names {ph[0] ph[1] ph[2] ph[3] ph[4]} -region right:* -group -order
set_io_pin_constraint -pin_names {clk rst_n} -region left:*
