// Digsieve real-number model
`timescale 1ns / 1ps

/* verilator lint_off DECLFILENAME */
/* verilator lint_off SYNCASYNCNET */
module digsieve_model (
  input  logic [10:0] ph,
  input  real         vin,
  output logic        dout
);

  localparam int PH_I2 = 5;
  localparam int PH_CMP = 6;
  localparam int PH_RST = 9;
  localparam int PH_D1 = 10;
  localparam int DAC1_UNITS = 25;

  // Drawn units of branch k, a side
  function automatic int units(input int k);
    case (k)
      0, 4: return 13;
      1, 3: return 16;
      default: return 31;
    endcase
  endfunction

  // Loop coefficients, ideal unless a plusarg sets them
  // Integrator 1 counts in Cu (taps signed, 25 in all), integrator 2 in its own unit.
  real tap [5];
  real skew [5];
  real tau [5];
  real ci1, cdac1, gain1;
  real cs2, cdac2, ci2, gain2;
  real vref, cmp_offset, dac1_on;
  real rsrc_ohm, unit_ff, unit_sigma;
  integer seed;
  real plate [5];
  real lag [5];

  function automatic real plusarg(input string name, input real fallback);
    real value;
    if ($value$plusargs({name, "=%f"}, value)) return value;
    return fallback;
  endfunction

  // Scale a capacitor by the mean error of its units
  // A differential capacitor is the mean of its two sides, so it takes the
  // mean of 2 x count unit draws, each 1 + unit_sigma x z. The draws come
  // from the IEEE $dist_normal in micro-sigma steps, in a fixed order:
  // branches 1 to 5, then DAC1.
  function automatic real drawn_scale(input int count);
    real sum;
    integer z;
    sum = 0.0;
    for (int i = 0; i < 2 * count; i++) begin
      z = $dist_normal(seed, 0, 1000000);
      sum += 1.0 + unit_sigma * z * 1.0e-6;
    end
    return sum / (2 * count);
  endfunction

  initial begin
    tap[0] = plusarg("tap1", 13.0);
    tap[1] = plusarg("tap2", -16.0);
    tap[2] = plusarg("tap3", 31.0);
    tap[3] = plusarg("tap4", -16.0);
    tap[4] = plusarg("tap5", 13.0);
    for (int k = 0; k < 5; k++) begin
      skew[k] = plusarg($sformatf("skew%0d_ns", k + 1), 0.0);
      tau[k] = plusarg($sformatf("tau%0d_ns", k + 1), 0.0);
    end
    ci1 = plusarg("ci1", 125.0);
    cdac1 = plusarg("cdac1", 25.0);
    gain1 = plusarg("gain1", 1.0e12);
    cs2 = plusarg("cs2", 10.0);
    cdac2 = plusarg("cdac2", 4.0);
    ci2 = plusarg("ci2", 16.0);
    gain2 = plusarg("gain2", 1.0e12);
    vref = plusarg("vref", 0.8);
    cmp_offset = plusarg("cmp_offset", 0.0);
    dac1_on = plusarg("dac1_on", 1.0);
    rsrc_ohm = plusarg("rsrc_ohm", 0.0);
    unit_ff = plusarg("unit_ff", 60.0);
    unit_sigma = plusarg("unit_sigma", 0.0);
    if (!$value$plusargs("seed=%d", seed)) seed = 1;

    // Input-side plate of each branch, fF a side: its units unless measured
    for (int k = 0; k < 5; k++) plate[k] = plusarg($sformatf("plate%0d_ff", k + 1), units(k) * unit_ff);

    // Draw the unit errors
    if (unit_sigma > 0.0) begin
      for (int k = 0; k < 5; k++) tap[k] *= drawn_scale(units(k));
      cdac1 *= drawn_scale(DAC1_UNITS);
      $display("digsieve_model: unit sigma %g, taps %.6f %.6f %.6f %.6f %.6f, cdac1 %.6f",
               unit_sigma, tap[0], tap[1], tap[2], tap[3], tap[4], cdac1);
    end

    // Lag each sampling instant by the source
    // Branch k samples while branch k-1 is still off the input, so the source
    // drives the plates of every other branch through rsrc_ohm, and the
    // sample follows the source by rsrc_ohm x the connected plates. A plate
    // is its units with their edge and its wiring; ohm x fF is 1e-6 ns.
    for (int k = 0; k < 5; k++) begin
      real connected;
      connected = 0.0;
      for (int j = 0; j < 5; j++) if (j != (k + 4) % 5) connected += plate[j];
      lag[k] = rsrc_ohm * connected * 1.0e-6;
    end
  end

  // Integrator states, differential volts
  real v1, v2;

  // Keep the input's last two values
  real vin_now, vin_before, time_now, time_before;

  always @(vin) begin
    vin_before = vin_now;
    time_before = time_now;
    vin_now = vin;
    time_now = $realtime;
  end

  // Sample the input at an instant near now
  // A line through the input's last two values reaches a skew or a source
  // lag within one input step on either side. The line is used only within
  // one input step of the last change, so a held input (a DC level) stays
  // held; an instant before the last two values cannot be reached.
  function automatic real input_at(input real instant);
    real span;
    span = time_now - time_before;
    if (time_before < 0.0 || span <= 0.0 || instant - time_now > span) return vin;
    if (instant < time_before) $fatal(1, "digsieve_model: sampling instant %g ns before the input's history", instant);
    return vin_now + (instant - time_now) * (vin_now - vin_before) / span;
  endfunction

  // Transfer a charge into an integrator
  // Finite gain leaves -vout/A on the summing node: the held charge grows by
  // 1/A and the sampling capacitor keeps Cs/A of the output. An unsettled
  // transfer keeps exp(-window/tau) of the step on the plates.
  function automatic real transfer(input real v, input real charge, input real cs,
                                   input real ci, input real gain, input real window,
                                   input real time_constant);
    real held, settled, residual;
    held = ci * (1.0 + 1.0 / gain);
    settled = (v * held + charge) / (held + cs / gain);
    residual = (time_constant > 0.0) ? $exp(-window / time_constant) : 0.0;
    return settled - residual * (settled - v);
  endfunction

  // Pending charges: branches 1 to 5, then DAC1
  real charge1 [6];
  real cap1 [6];
  real start1 [6];
  real charge2, cap2, start2;
  logic [10:0] ph_last;

  // Start from rest
  initial begin
    v1 = 0.0;
    v2 = 0.0;
    dout = 1'b0;
    vin_now = 0.0;
    vin_before = 0.0;
    time_now = 0.0;
    time_before = -1.0;
    ph_last = '0;
  end

  always @(ph) begin : step
    logic [10:0] rise, fall;
    real charge, cs, window, time_constant, dac;
    rise = ph & ~ph_last;
    fall = ~ph & ph_last;
    dac = dout ? vref : -vref;

    // End the transfers into integrator 1
    charge = 0.0;
    cs = 0.0;
    window = 0.0;
    time_constant = 0.0;
    for (int k = 0; k < 6; k++) begin
      if (k < 5 ? fall[k] : fall[PH_D1]) begin
        charge += charge1[k];
        cs += cap1[k];
        window = $realtime - start1[k];
        if (k < 5 && tau[k] > time_constant) time_constant = tau[k];
      end
    end
    if (cs > 0.0) v1 = transfer(v1, charge, cs, ci1, gain1, window, time_constant);

    // End the transfer into integrator 2
    if (fall[PH_I2]) v2 = transfer(v2, charge2, cap2, ci2, gain2, $realtime - start2, 0.0);

    // Hold both integrators in reset
    if (ph[PH_RST] || ph_last[PH_RST]) begin
      v1 = 0.0;
      v2 = 0.0;
    end

    // Sample the branches
    for (int k = 0; k < 5; k++) begin
      if (rise[k]) begin
        charge1[k] = tap[k] * input_at($realtime + skew[k] - lag[k]);
        cap1[k] = (tap[k] < 0.0) ? -tap[k] : tap[k];
        start1[k] = $realtime;
      end
    end

    // Sample DAC1
    if (rise[PH_D1]) begin
      charge1[5] = -cdac1 * dac * dac1_on;
      cap1[5] = cdac1;
      start1[5] = $realtime;
    end

    // Sample v1 and DAC2
    if (rise[PH_I2]) begin
      charge2 = cs2 * v1 - cdac2 * dac;
      cap2 = cs2 + cdac2;
      start2 = $realtime;
    end

    // Decide
    if (rise[PH_CMP]) dout = (v2 > cmp_offset);

    ph_last = ph;
  end

endmodule
/* verilator lint_on SYNCASYNCNET */
/* verilator lint_on DECLFILENAME */
