// Clock generator testbench
`timescale 1ns / 1ps

module clkgen_tb;

  localparam real CLK_PERIOD = 50.0;
  localparam int  RESET_PERIODS = 6;
  localparam int  DENSITY_PERIODS = 64;
  localparam real VIN = 0.4;
  localparam real DENSITY = 0.75;
  localparam real DENSITY_TOLERANCE = 0.03;
  localparam logic [10:0] RESET_STATE = 11'b010_0000_0000;

  // slots s0 to s9, s0 leftmost
  localparam logic [0:9] SLOTS_T1  = 10'b1100000000;
  localparam logic [0:9] SLOTS_T2  = 10'b0011000000;
  localparam logic [0:9] SLOTS_T3  = 10'b0000110000;
  localparam logic [0:9] SLOTS_T4  = 10'b0000001100;
  localparam logic [0:9] SLOTS_T5  = 10'b0000000011;
  localparam logic [0:9] SLOTS_I2  = 10'b1111000000;
  localparam logic [0:9] SLOTS_CMP = 10'b0000011100;
  localparam logic [0:9] SLOTS_CM  = 10'b0000001110;
  localparam logic [0:9] SLOTS_FS  = 10'b1111000001;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [10:0] ph;
  logic        dout;
  real         vin = VIN;

  int  failures = 0;
  bit  running = 1'b0;
  real last_edge = -1.0;

  clkgen dut (.clk(clk), .rst_n(rst_n), .ph(ph));
  digsieve_model model (.ph(ph), .vin(vin), .dout(dout));

  always #(CLK_PERIOD / 2.0) clk = ~clk;

  always @(posedge clk) last_edge = $realtime;

  function automatic logic [10:0] expected(input int slot, input int period);
    logic [10:0] value;
    value[0] = SLOTS_T1[slot];
    value[1] = SLOTS_T2[slot];
    value[2] = SLOTS_T3[slot];
    value[3] = SLOTS_T4[slot];
    value[4] = SLOTS_T5[slot];
    value[5] = SLOTS_I2[slot];
    value[6] = SLOTS_CMP[slot];
    value[7] = SLOTS_CM[slot];
    value[8] = SLOTS_FS[slot];
    value[9] = (period < RESET_PERIODS);
    value[10] = value[0];
    return value;
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %t: %s (ph = %b)", $realtime, what, ph);
  endtask

  // Watch every change of the phases
  // A change away from a CLK edge is a glitch, and a settled state may
  // hold one ph_t high at most, with ph_d1 equal to ph_t1.
  always @(ph) begin
    if (running) begin
      if ($realtime != last_edge) fail("a phase changed away from a CLK edge");
      #0;
      if ($countones(ph[4:0]) > 1) fail("two ph_t high together");
      if (ph[10] !== ph[0]) fail("ph_d1 differs from ph_t1");
    end
  end

  // Check the order of changes at one edge
  // The first edge after reset raises ph_t1 alone.
  task automatic check_order(input logic [10:0] previous, input logic [10:0] present, input bit first);
    logic [4:0] rose, fell;
    rose = present[4:0] & ~previous[4:0];
    fell = previous[4:0] & ~present[4:0];
    if (first) begin
      if (rose !== 5'b00001 || fell !== 5'b00000) fail("the first period did not start with ph_t1 alone");
    end else begin
      for (int k = 0; k < 5; k++)
        if (fell[k] !== rose[(k + 1) % 5])
          fail($sformatf("ph_t%0d fell without ph_t%0d rising, or the reverse", k + 1, (k + 1) % 5 + 1));
    end
  endtask

  int   ones = 0;
  int   frames = 0;
  logic [10:0] previous;

  initial begin
    $timeformat(-9, 1, " ns", 0);
    $display("clkgen_tb: reset");

    // Pull the reset low with an edge between CLK edges
    // rst_n stays high for three edges first, so that the synchroniser's
    // output is high and falls with it: a 2-state simulator starts it low,
    // and a low start gives no edge to reset the phase flops.
    repeat (3) @(posedge clk);
    #10 rst_n = 1'b0;
    #1;
    if (ph !== RESET_STATE) fail("phases not at their reset values after rst_n fell");
    running = 1'b1;
    repeat (6) begin
      @(negedge clk);
      if (ph !== RESET_STATE) fail("phases moved while rst_n was low");
    end

    // Release between edges; the synchroniser waits two edges
    #7 rst_n = 1'b1;
    repeat (2) begin
      @(posedge clk);
      #1;
      if (ph !== RESET_STATE) fail("phases moved before the synchroniser released");
    end

    // Check every slot of the reset periods and the first counted ones
    $display("clkgen_tb: timing table, %0d reset periods and %0d more", RESET_PERIODS, DENSITY_PERIODS + 2);
    for (int period = 0; period < RESET_PERIODS + DENSITY_PERIODS + 2; period++) begin
      for (int slot = 0; slot < 10; slot++) begin
        @(negedge clk);
        previous = ph;
        @(posedge clk);
        #1;
        if (ph !== expected(slot, period))
          fail($sformatf("period %0d slot s%0d: expected %b", period, slot, expected(slot, period)));
        check_order(previous, ph, period == 0 && slot == 0);

        // Count the output at each frame clock after ph_rst fell
        if (period >= RESET_PERIODS && period < RESET_PERIODS + DENSITY_PERIODS
            && ph[8] && !previous[8]) begin
          frames++;
          ones += dout;
        end
      end
    end

    // Judge the ones density at half scale
    $display("clkgen_tb: %0d ones in %0d frames at vin = %.2f V", ones, frames, VIN);
    if (frames != DENSITY_PERIODS) fail($sformatf("%0d frames counted, not %0d", frames, DENSITY_PERIODS));
    else if ((ones * 1.0 / frames - DENSITY) > DENSITY_TOLERANCE
             || (DENSITY - ones * 1.0 / frames) > DENSITY_TOLERANCE)
      fail($sformatf("ones density %.4f", ones * 1.0 / frames));

    // Assert the reset again in mid-period
    $display("clkgen_tb: reset in mid-period");
    @(posedge clk);
    #13 running = 1'b0;
    rst_n = 1'b0;
    #1;
    if (ph !== RESET_STATE) fail("phases not reset at once by rst_n");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
