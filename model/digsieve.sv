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

  // Loop coefficients, ideal unless a plusarg sets them
  // Integrator 1 counts in Cu (taps signed, 25 in all), integrator 2 in its own unit.
  real tap [5];
  real skew [5];
  real tau [5];
  real ci1, cdac1, gain1;
  real cs2, cdac2, ci2, gain2;
  real vref, cmp_offset, dac1_on;

  function automatic real plusarg(input string name, input real fallback);
    real value;
    if ($value$plusargs({name, "=%f"}, value)) return value;
    return fallback;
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
  // A line through the input's last two values reaches a skew of a few ps on
  // either side. The line is used only within one input step of the last
  // change, so a held input (a DC level) stays held.
  function automatic real input_at(input real instant);
    real span;
    span = time_now - time_before;
    if (time_before < 0.0 || span <= 0.0 || instant - time_now > span) return vin;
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
        charge1[k] = tap[k] * input_at($realtime + skew[k]);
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
