// Clock generator
module clkgen (
  input  logic        clk,
  input  logic        rst_n,
  output logic [10:0] ph
);

  // Six reset periods: the output common mode settles from a rail on the
  // circuit's own load during them, with the CMFB refresh running.
  localparam int unsigned RESET_PERIODS = 6;

  // Synchronise the reset release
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

  // Slot and reset-period counters
  // A slot of 10 to 15 wraps to s0, and a period count past the reset stays done.
  logic [3:0] slot, slot_next;
  logic [2:0] periods, periods_next;
  logic       wrap;

  always_comb begin
    wrap      = (slot >= 4'd9);
    slot_next = wrap ? 4'd0 : slot + 4'd1;
    if (periods > 3'(RESET_PERIODS))
      periods_next = 3'(RESET_PERIODS + 1);
    else if (wrap)
      periods_next = periods + 3'd1;
    else
      periods_next = periods;
  end

  // Hold at s9 in reset, so that the release starts a whole period at s0.
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      slot    <= 4'd9;
      periods <= 3'd0;
    end else begin
      slot    <= slot_next;
      periods <= periods_next;
    end
  end

  // Decode the next slot
  //   bit  phase    s0 s1 s2 s3 s4 s5 s6 s7 s8 s9
  //   0    ph_t1     1  1  .  .  .  .  .  .  .  .
  //   1    ph_t2     .  .  1  1  .  .  .  .  .  .
  //   2    ph_t3     .  .  .  .  1  1  .  .  .  .
  //   3    ph_t4     .  .  .  .  .  .  1  1  .  .
  //   4    ph_t5     .  .  .  .  .  .  .  .  1  1
  //   5    ph_i2     1  1  1  1  .  .  .  .  .  .
  //   6    ph_cmp    .  .  .  .  .  1  1  1  .  .
  //   7    ph_cm     .  .  .  .  .  .  1  1  1  .
  //   8    ph_fs     1  1  1  1  .  .  .  .  .  1
  //   9    ph_rst   high in reset and six whole periods after it
  //   10   ph_d1    as ph_t1
  // ph_cm rises at s6 with branch 4's transfer and falls at s9, never at
  // s5, because connecting the refresh capacitors in mid-transfer (s7) left
  // a kick on the integrator's outputs that had not settled within 80 ns.
  logic [10:0] ph_next;

  always_comb begin
    ph_next[0]  = (slot_next == 4'd0) || (slot_next == 4'd1);
    ph_next[1]  = (slot_next == 4'd2) || (slot_next == 4'd3);
    ph_next[2]  = (slot_next == 4'd4) || (slot_next == 4'd5);
    ph_next[3]  = (slot_next == 4'd6) || (slot_next == 4'd7);
    ph_next[4]  = (slot_next == 4'd8) || (slot_next == 4'd9);
    ph_next[5]  = (slot_next <= 4'd3);
    ph_next[6]  = (slot_next >= 4'd5) && (slot_next <= 4'd7);
    ph_next[7]  = (slot_next >= 4'd6) && (slot_next <= 4'd8);
    ph_next[8]  = (slot_next <= 4'd3) || (slot_next == 4'd9);
    ph_next[9]  = (periods_next <= 3'(RESET_PERIODS));
    ph_next[10] = ph_next[0];
  end

  // Register every phase in its own flop
  // ph_d1 repeats ph_t1 so that DAC1's driver loads no sampling phase. Each
  // flop is a kept instance, since synthesis would merge the two equal ones.
  for (genvar i = 0; i < 11; i++) begin : g_phase
    clkgen_phase_flop #(.RESET_VALUE(i == 9)) u_flop (
      .clk   (clk),
      .rst_n (rst_sync_n),
      .d     (ph_next[i]),
      .q     (ph[i])
    );
  end

endmodule

// Phase flop
/* verilator lint_off DECLFILENAME */
(* keep_hierarchy *)
module clkgen_phase_flop #(
  parameter logic RESET_VALUE = 1'b0
) (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      q <= RESET_VALUE;
    else
      q <= d;
  end

endmodule
/* verilator lint_on DECLFILENAME */
