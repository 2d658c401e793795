// Digsieve model testbench
`timescale 1ns / 1ps

module model_tb;

  localparam real PI = 3.14159265358979323846;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [10:0] ph;
  logic        dout;
  real         vin = 0.0;

  real   dc, amp1, freq1, amp2, freq2;
  int    periods;
  string path;
  int    file;

  clkgen clock (.clk(clk), .rst_n(rst_n), .ph(ph));
  digsieve_model model (.ph(ph), .vin(vin), .dout(dout));

  // Read the stimulus
  initial begin
    if (!$value$plusargs("dc=%f", dc)) dc = 0.0;
    if (!$value$plusargs("amp1=%f", amp1)) amp1 = 0.0;
    if (!$value$plusargs("freq1=%f", freq1)) freq1 = 0.0;
    if (!$value$plusargs("amp2=%f", amp2)) amp2 = 0.0;
    if (!$value$plusargs("freq2=%f", freq2)) freq2 = 0.0;
    if (!$value$plusargs("periods=%d", periods)) periods = 64;
    if (!$value$plusargs("out=%s", path)) path = "model_out.txt";
    file = $fopen(path, "w");
    if (file == 0) begin
      $display("model_tb: cannot write %s", path);
      $fatal(1);
    end
  end

  // Run the 20 MHz master clock
  always #25 clk = ~clk;

  // Pull the reset low with an edge
  initial begin
    #10 rst_n = 1'b0;
    #90 rst_n = 1'b1;
  end

  // Move the input every nanosecond
  // The steps fall half a nanosecond away from the clock edges, so no phase
  // edge races an input change.
  initial begin
    #0.5;
    vin = dc;
    if (amp1 != 0.0 || amp2 != 0.0) begin
      forever begin
        vin = dc + amp1 * $sin(2.0 * PI * freq1 * $realtime * 1.0e-9)
                 + amp2 * $sin(2.0 * PI * freq2 * $realtime * 1.0e-9);
        #1;
      end
    end
  end

  // Write d and v1 once a period, as ph_t1 rises
  // Branch 5's transfer ends at that edge, so each line holds the five
  // branches of one period. The first line is the period that ph_rst leaves.
  logic t1_last = 1'b0;
  int   count = 0;

  always @(posedge clk) begin
    #2;
    if (!ph[9] && ph[0] && !t1_last) begin
      $fdisplay(file, "%0d %0d %.9e", count, dout, model.v1);
      count++;
      if (count >= periods) begin
        $fclose(file);
        $display("model_tb: %0d periods written to %s", periods, path);
        $finish;
      end
    end
    t1_last = ph[0];
  end

endmodule
