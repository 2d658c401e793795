// clkgen: ten-phase clock generator of digsieve (architecture, section 3).
//
// A mod-10 slot counter on the 20 MHz master clock CLK divides the 500 ns
// modulator period T into ten 50 ns slots s0..s9. Every phase is the output of
// its own flip-flop, clocked by CLK; the decoding sits in front of the flops
// and nothing follows them, so all ten phases (and the five sampling phases
// ph_t1..ph_t5 above all) come from equal clock-to-output paths (design
// review, finding R5).
//
// Phase table, 1 = high in that slot:
//   bit  name    s0 s1 s2 s3 s4 s5 s6 s7 s8 s9
//   0    ph_t1    1  1  .  .  .  .  .  .  .  .
//   1    ph_t2    .  .  1  1  .  .  .  .  .  .
//   2    ph_t3    .  .  .  .  1  1  .  .  .  .
//   3    ph_t4    .  .  .  .  .  .  1  1  .  .
//   4    ph_t5    .  .  .  .  .  .  .  .  1  1
//   5    ph_i2    1  1  1  1  .  .  .  .  .  .
//   6    ph_cmp   .  .  .  .  .  1  1  1  .  .
//   7    ph_cm    .  .  .  .  .  .  1  1  1  .
//   8    ph_fs    1  1  1  1  .  .  .  .  .  1
//   9    ph_rst   high from rst_n low until 4 whole periods after rst_n rises
//
// ph_cm (the CMFB refresh) departs from the architecture's table (s7-s8):
// connecting the refresh capacitors draws a differential charge from the
// integrator's outputs, and a rise in mid-transfer (s7) left a kick that had
// not settled 80 ns into slot 4 (settle bench, tt, schematic: 83 ns). It
// rises with slot 4 (s6), its nonov connecting the CMFB with branch 4's
// transfer, after branch 3's transfer switch has opened; the kick then
// settles with branch 4's step. It falls mid-transfer (start of s8 would
// race branch 4's transfer switch opening), at the start of s9, and never at s5.
//
// Reset. rst_n is asynchronous. It clears a two-flop synchroniser at once;
// the synchroniser's output rst_sync_n is the asynchronous reset of every
// other flop, so reset asserts asynchronously and releases on a CLK edge,
// two to three CLK edges after rst_n rises.
//
// While rst_n is low every flop holds its reset value, and the phases stand
// still at a known state: ph_rst = 1 and ph_t1..ph_fs = 0 (every branch
// tracks its input, no transfer, comparator idle, CMFB caps on their
// reference). The slot counter holds at s9, so the first CLK edge after the
// synchroniser releases starts a whole period at s0.
//
// After the release the counter and all phases run, and ph_rst stays high
// for the first four whole periods (s0..s9 four times): the CMFB converges
// and every branch switches while the integrators are held in reset. ph_rst
// falls on the s0 edge that starts the fifth period, at the same instant as
// ph_t1 rises. It then stays low until rst_n falls again.
//
// Illegal states: a slot count of 10..15 goes to s0 on the next edge, and a
// period count above 4 counts as reset done.

module clkgen (
  input  logic       clk,
  input  logic       rst_n,
  output logic [9:0] ph
);

  localparam int unsigned RST_PERIODS = 4;   // whole periods of ph_rst after release

  // Reset synchroniser: asserts asynchronously, releases on CLK.
  logic rst_meta_n, rst_sync_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_meta_n <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      rst_meta_n <= 1'b1;
      rst_sync_n <= rst_meta_n;
    end
  end

  // Slot counter and reset-period counter, next state.
  logic [3:0] slot, slot_nxt;
  logic [2:0] nper, nper_nxt;   // s0 edges seen since release, saturating at RST_PERIODS+1
  logic       wrap;

  always_comb begin
    wrap     = (slot >= 4'd9);                       // s9, or an illegal 10..15
    slot_nxt = wrap ? 4'd0 : slot + 4'd1;
    if (nper > 3'(RST_PERIODS))
      nper_nxt = 3'(RST_PERIODS + 1);                // done, or illegal: stay done
    else if (wrap)
      nper_nxt = nper + 3'd1;
    else
      nper_nxt = nper;
  end

  // Phase decode of the NEXT slot, in front of the phase flops.
  function automatic logic [8:0] decode(input logic [3:0] s);
    logic [8:0] p;
    p = '0;
    p[0] = (s == 4'd0) || (s == 4'd1);                  // ph_t1
    p[1] = (s == 4'd2) || (s == 4'd3);                  // ph_t2
    p[2] = (s == 4'd4) || (s == 4'd5);                  // ph_t3
    p[3] = (s == 4'd6) || (s == 4'd7);                  // ph_t4
    p[4] = (s == 4'd8) || (s == 4'd9);                  // ph_t5
    p[5] = (s <= 4'd3);                                 // ph_i2
    p[6] = (s >= 4'd5) && (s <= 4'd7);                  // ph_cmp
    p[7] = (s >= 4'd6) && (s <= 4'd8);                  // ph_cm
    p[8] = (s <= 4'd3) || (s == 4'd9);                  // ph_fs
    return p;
  endfunction

  // State and phase flops: every ph bit is a flop output.
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      slot    <= 4'd9;
      nper    <= 3'd0;
      ph[8:0] <= 9'd0;
      ph[9]   <= 1'b1;
    end else begin
      slot    <= slot_nxt;
      nper    <= nper_nxt;
      ph[8:0] <= decode(slot_nxt);
      ph[9]   <= (nper_nxt <= 3'(RST_PERIODS));      // ph_rst: high for four whole periods
    end
  end

endmodule
