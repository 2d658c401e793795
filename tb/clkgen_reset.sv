// Clock generator reset test
`timescale 1ns / 1ps

module clkgen_reset;

  localparam real CLK_PERIOD = 50.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'bx;
  logic [10:0] ph;
  int          unknown = 0;

  clkgen dut (.clk(clk), .rst_n(rst_n), .ph(ph));

  always #(CLK_PERIOD / 2.0) clk = ~clk;

  // Count the unknown bits of the outputs
  task automatic check(input string when);
    for (int k = 0; k < 11; k++)
      if ($isunknown(ph[k])) begin
        unknown++;
        $display("unknown: ph[%0d] = %b %s, at %t", k, ph[k], when, $realtime);
      end
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // Start unknown, then pull the reset low with an edge
    // The flops power up unknown and no clock edge has come yet.
    $display("clkgen_reset: rst_n unknown, then low at 12 ns");
    #12 rst_n = 1'b0;
    #1 check("in reset");

    // Release between edges and run two whole periods
    repeat (4) @(posedge clk);
    #13 rst_n = 1'b1;
    $display("clkgen_reset: released at %t", $realtime);
    repeat (20) begin
      @(posedge clk);
      #1 check("after reset");
    end

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
