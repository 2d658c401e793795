Design review
=============

Every fault that the design reviews found, with the run that shows it and
where it stands. R1 to R15 come from the review of the plan, S1 to S3 from the
second review of the plan, C1 to C9 from reading the first cut, D1 to D7
from the review of the drawn core, E1 to E4 from the review of revision 4,
F1 to F8 from the review of the whole landing, G1 to G4 from the review
of revision 5, and H1 from a check of the ``loop`` bench's break. Severity
is high where a binding row fails without the fix, medium where a figure
reads wrong or a check is missing, and low where only a margin is affected.
Figures name their bench, corner and netlist. "Schematic" means the schematic
with junction areas and wire loads, and "extracted" means the drawn core's
capacitance-only extraction in the same bench.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
     - Status
   * - R1
     - Mid-rail transmission gates are dead at ss_cold: Ron of 100 kOhm at
       0.9 V for a 10/0.15 um gate.
     - high
     - VCM = 0.45 V, references 0.85 and 0.05 V, NMOS switches at VCMI. The
       DAC takes its reference while tracking, and the REFP and integrator 2
       input switches have their PMOS well on the driven side.
     - ``switch`` rows ``switch_ronc`` and ``switch_off``, every corner
     - closed: worst Ron*C 0.27 / 14.2 / 0.12 ns against 25 ns, and each switch off by at least 4.48 decades (``switch``, schematic)
   * - R2
     - The PMOS-input OTA's tail leaves saturation at ss_cold.
     - high
     - VCMI from a replica in ``bias``; the pair's well on its common source.
     - ``ota`` prints ``tail_margin_mv``
     - closed, through D2 and F1: the row ``ota_tail_margin`` reads the running modulator's least dynamic margin, 124.82 / 151.66 / 377.65 mV at tt / ss_cold / ff_hot (``top``, extracted, commit 02529ed)
   * - R3
     - Reset sets no common-mode point, and the CMFB starts from a rail.
     - high
     - Reset ties the summing nodes to VCMI and shorts the outputs; every
       phase runs during reset.
     - ``top`` from CMFB nodes at VDD; row ``cmfb_startup``
     - closed: v1's common mode at period 8 is 0.817 / 0.752 V at tt / ss_cold (``top``, schematic); CMFB settles in 4 / 6 / 4 periods against 8 (``ota``)
   * - R4
     - The comparator races DAC2 at ff_hot.
     - high
     - DAC2 transfers in s0 to s3, the comparator fires at s5.
     - ``top`` prints ``race_ns``
     - closed: 50.2 / 50.6 ns at tt / ss_cold (``top``, schematic)
   * - R5
     - Sampling skew between branches is never checked.
     - medium
     - Every phase is a flop output, the first gate of every driver is the
       same, and the alias bench applies 20 ps in the worst sign pattern.
     - ``alias``; the flow's ``phase_skew_ps``
     - alias: closed. flow: open, not built (``phase-skew`` in the pending list)
   * - R6
     - One IBIAS pin feeds two OTAs, and no cell makes VCMI.
     - high
     - ``bias`` cell with a mirror per OTA and the VCMI and VOCM outputs.
     - every bench holds ``bias``
     - closed: no bench feeds an OTA except through ``bias``
   * - R7
     - Integrator 2 has no summing-node ports, so DAC2 cannot reach it.
     - high
     - ``int2`` carries sump and sumn.
     - ``top`` ones density
     - closed: ones density 0.734 at every corner (``top``, schematic)
   * - R8
     - The settle bench leaves out DAC1, the largest step.
     - medium
     - ``settle`` holds ``dac``; slot 1 is branch 1 plus DAC1.
     - ``settle`` names its worst slot
     - closed: slot 1 carries DAC1; the worst slot is printed by each run
   * - R9
     - AC benches have no DC operating point with an SC CMFB.
     - medium
     - DC servo to VOCM and a DC equivalent of the CMFB.
     - ``ota`` and ``loop`` print their operating point
     - closed
   * - R10
     - Offset drift corrupts the alias fit.
     - medium
     - The fit takes DC, a ramp and the sine at the known frequency.
     - ``alias`` prints ``al_ramp_uv``; the fit's tests
     - closed
   * - R11
     - The alias budget did not add up, and summing-side coupling to other
       branches acts as an extra tap pair (1.84e-3 of the DC gain per fF).
     - high
     - Budget rebuilt; summing-side plates and wires see only their own
       branch or a guard.
     - ``alias`` on the extracted core; the coupling report of the extraction
     - closed. Coupling: worst branch 0.096 fF against 0.5 fF (``make coupling``, Magic extraction). Rejection on the core's extraction (fingers merged) in CI, worst of 3 samples: 45.48 / 45.27 / 46.37 dB at tt / ss_cold / ff_hot (``alias``, CI run of commit bd7ec27)
   * - R12
     - The benches would overrun CI's time.
     - medium
     - Ideal phases into ``nonov`` in alias and settle, d_cosim in ``top``
       only, capacitance-only extraction.
     - README's CI time table
     - open: CI took 22,232 s of CPU and 61 min 27 s of wall time on this machine (CI run of commit 1aee777), above the budget of about 9,500 s; ``ci-cpu-time`` in the pending list holds the three recorded attempts, and the README's CI time table gives each bench's cost
   * - R13
     - Integrator swings were understated.
     - medium
     - a1 = 0.2; the OTA's gain read at the peak swing.
     - ``ota`` prints ``gain_swing_db``
     - shown: 68.8 / 68.1 / 68.8 dB at +-0.235 V a side (``ota``, schematic); 52.9 dB at the ff, 1.62 V, 125 C crossing, listed as ``plan-gain-swing``
   * - R14
     - The noise stretch row has no room for 1/f noise.
     - low
     - Larger unit capacitor (C1) and the input pair sized for 1/f.
     - ``noise`` at every corner
     - stretch met: 91.3 / 72.4 / 88.1 uV against 100 uV (``noise``, schematic)
   * - R15
     - The SNDR tone choice moves the answer by 4 dB.
     - medium
     - The model bench uses 10.1 kHz, 2^16 periods, Blackman window.
     - ``model``
     - closed: ``model`` prints ``tone_hz`` 10101.318 and ``record_periods`` 65536 with its SNDR, 48.59 / 48.81 / 48.35 dB at tt / ss_cold / ff_hot (``model``, block figures from the extracted core)
   * - S1
     - No row limits the clock generator's phase skew.
     - medium
     - A project row holds ``phase_skew_ps`` to 20 ps over the flow's slow and
       fast corners at the five ph_t outputs with their loads.
     - ``flow``
     - closed: row ``phase_skew``, 10.4 ps at the slow corner and 2.2 ps at the fast one, each ph_t output loaded by 18.6 fF (``flow``, sky130hd)
   * - S2
     - Slow process, low bias and 125 C together is never run.
     - high
     - Project row ``transfer_settling_hot``.
     - ``settle`` at ss_cold with 125 C
     - closed: 50.5 ns (``settle``, schematic)
   * - S3
     - The settle bench leaves out the largest step and integrator 2's load.
     - medium
     - Slot 1 with DAC1 adding to branch 1, integrator 2 and DAC2 on v1.
     - ``settle``
     - closed: int2's switch kick on v1 is common mode, within 3.7 mV after 20 ns (design notes)
   * - C1
     - The kit varies a MIM unit by 2.8 % / sqrt(W L): 0.76 % for the
       3.7 um unit, and about one part in five misses 45 dB.
     - high
     - 5.2 um unit (0.54 %); the OTA of integrator 1 at k = 4, the branch
       switches and drivers scaled with it.
     - ``make mismatch``: ``alias`` at tt on 30 fixed-seed samples
     - fixed in the cells. Record (``make mismatch``, ``alias``, tt, merged extraction, 30 samples): mean 45.46 dB, sigma 0.24 dB, worst 45.00 dB, none under 40 dB, one under 45 dB. The spread is smaller than planned: the kit on this machine varies the 5.2 um unit by 0.090 % (``sw_mm_cmim`` = 4.7e-3 over sqrt(W L)), not 0.54 %. Three samples a corner run in CI
   * - C2
     - Schematics run with no junction areas and no wire loads.
     - medium
     - ad, as, pd and ps on every MOSFET; wire-load estimates in the cells,
       dropped by the drawn core.
     - every row rerun; README gives both columns
     - closed: the README gives the first cut, the second cut's schematic and the extraction side by side
   * - C3
     - No run covers the corner crossings.
     - medium
     - Each block's shortest bench at the crossings, outside CI.
     - ``make crossings``, ``doc/crossings.md``
     - closed: every row met at the four crossings; one plan figure missed (``plan-gain-swing``)
   * - C4
     - A planted switch fault goes uncaught, since the switch bench measures
       only the on state.
     - medium
     - The switch bench reads its sizes from the cells and measures each
       switch off at both ends of its range.
     - row ``switch_off``; fault ``tgate_pmos_gate``
     - closed: the switch bench reads its sizes from the cells; ``tgate_pmos_gate`` reads 0.81 to 1.52 decades against 3 and is caught
   * - C5
     - The project's measurements have no tests.
     - medium
     - Tests of each measurement: a known answer, both orders where a worst
       is picked, a missing or garbled input that fails.
     - ``tests/run.py`` in CI
     - closed: tests of every post script, the model bench's measurements, the flow's report parser and the datasheet tables, run by ``make test``, which prints ``N passed, N failed``
   * - C6
     - The summing nodes' common mode follows the input's: the OTA's tail is
       25 mV into triode at ss_cold with the input 0.15 V above VCM.
     - high
     - Each branch's p and n left plates are shorted in transfer.
     - ``settle`` and ``ota`` at ss_cold with the input common mode at
       VCM - 0.15 V and VCM + 0.15 V
     - closed: 68.97 ns to settle and a least dynamic tail margin of 101.26 mV at ss_cold with the input common mode at VCM + 0.15 V, now the worse sign of both (``settle``, extracted, CI run of commit 02e2195); each is a project row
   * - C7
     - The alias fit takes in the reset release, an outlier of up to 2.3 mV.
     - medium
     - The fitted periods start one period after reset; the fit fails the run
       when its residual passes 5 % of the alias step.
     - ``alias`` prints ``al_resid_ratio``; the fit's tests plant an outlier
     - closed: the fit starts one period after reset, takes the tone's third harmonic as its own term, and fails the run above 5 % of the alias step
   * - C8
     - The CMFB's refresh and connect phases overlap at each edge.
     - low
     - The precharge side runs from the driver's s pair, the connect side
       from its t pair.
     - ``settle`` (kick at slot 4)
     - closed: the CMFB's precharge pair comes from its driver's s and sb
   * - C9
     - ph_t1 drives two first gates, so branch 1 samples 30 to 40 ps late.
     - medium
     - Each ph_t output drives one first gate.
     - the flow's ``phase_skew_ps`` with the real loads
     - closed by E1's fix: DAC1's driver takes its own flop, ph_d1
   * - D1
     - On the extraction the taps and DAC1 have different units: each drawn
       tap unit carries 3.02 fF of plate edge that the schematic DAC1 lacks,
       so full scale is about 0.76 V and ``top`` reads 49 ones of 64.
     - medium
     - DAC1's 25 units a side in the core's array beside the taps, with the
       same guards, dummies and summing-side wiring, their switches beside
       their columns; Ci1 as 125 units a side in a second array of the same
       unit. The REFP precharge PMOS is 150 um, since at the dac cell's width
       the plate ended 0.8 mV short at ss_cold.
     - ``fullscale`` (project row ``full_scale``, 0.8 V within 0.5 %) and
       ``top`` at every corner, extracted
     - closed: full scale 0.7995 / 0.7962 / 0.7999 V (``fullscale``, tt / ss_cold / ff_hot, extracted, CI run of commit 02e2195); ``top`` reads 48 / 49 / 48 ones of 64 (density 0.750 to 0.766); DRC and LVS clean, ``signoff/int1_core.toml`` SIGNOFF PASS
   * - D2
     - The tail-margin row read an operating point, while the drawn core's
       tail kept about 20 mV in the settle run at ss_cold.
     - medium
     - ``settle`` and ``top`` print the tail's least Vsd less its Vdsat (read
       from a replica finger) and the summing nodes' common mode against
       VCMI. ``ota_tail_margin`` reads ``top``, since the running modulator
       holds the summing nodes 30 to 40 mV above VCMI, which the settle
       windows after reset never reach. VCMI is lowered (``bias``, XMPD
       2.6/3 um): 0.510 / 0.186 / 0.561 V in place of 0.563 / 0.295 / 0.594 V.
     - ``ota_tail_margin`` (``top``, every corner) and
       ``ota_tail_margin_input_cm`` (``settle``, ss_cold, input CM + 0.15 V)
     - open: ``top`` reads 73.93 mV at ss_cold against 80 mV after three recorded attempts (``ota_tail_margin`` in the pending list); ``ota_tail_margin_input_cm`` 101.26 mV (``settle``, ss_cold, extracted, CI run of commit 02e2195)
   * - D3
     - The rejection depends on the source impedance, and nothing stated it.
     - medium
     - The rows stay at 100 ohm a side. The model lags each sample by the
       source resistance times the units on the input at that instant, and
       the datasheet gives its curve with two transistor points.
     - ``model`` (rejection at 1, 10, 30 and 100 ohm), ``make alias-1ohm``
     - open: the model reads 46.87 / 45.58 dB at 1 / 100 ohm against the transistors' 47.49 / 45.95 dB (tt, no mismatch, extracted), 0.62 dB apart at 1 ohm (``model-source-match`` in the pending list); within 0.5 dB on the core before DAC1 was drawn in
   * - D4
     - ``alias`` left out the next stage.
     - low
     - Integrator 2's input network (Cs2, its switches, their dummies and its
       nonov driver) on v1, its summing nodes an ideal virtual ground at
       VCMI.
     - ``alias`` at every corner
     - closed: alias rejection 44.99 to 46.03 dB over 9 samples (CI run of commit 02e2195); at tt without mismatch the load moved it from 45.82 to 46.06 dB on the core before DAC1 was drawn in
   * - D5
     - The VCMI buffer had no stability figure.
     - medium
     - The buffer is a subcircuit of ``bias`` whose feedback gate ``loop``
       breaks, with the cell's decoupling and with 152 Cu of tracking plates
       through 100 ohm.
     - project row ``vcmi_buffer_phase_margin`` (``loop``, every corner)
     - closed: 87.1 to 88.4 deg against 45 deg at every corner (``loop``, schematic, CI run of commit 02e2195)
   * - D6
     - The mismatch record held for one of the kit's two MIM models only.
     - low
     - The model draws unit errors at both models' sigmas, 2,500 fixed-seed
       draws each.
     - ``make model-mismatch``, ``doc/model-records.md``
     - closed: combined model (0.088 %%) mean 46.14 dB, 0.1 %% point 45.20 dB; the other model (0.54 %%) mean 46.21 dB, 0.1 %% point 41.53 dB, none under 40 dB (model, tt figures of the CI run of commit 54f5d4c, ``make model-mismatch``)
   * - D7
     - CI's CPU time is not held for a machine of two cores.
     - medium
     - Cut the cost, not the rows.
     - README's CI time table
     - open: 17,478 s of CPU and 2 h 29 min 43 s of wall time with CI held to two cores (clean clone of commit 8fb1fe3), 22,099 s and 61 min 40 s on eight (commit 02e2195), against about 9,500 s and 120 minutes (``ci-cpu-time`` in the pending list)
   * - E1
     - A buffer on ph_t1 for DAC1 still loads branch 1's phase: even a
       buf_1 input costs 10 to 25 ps at ss, the whole skew row.
     - medium
     - An eleventh phase flop, ph_d1, with ph_t1's timing, drives DAC1's
       nonov; each phase is a kept flop instance so that synthesis cannot
       merge it.
     - ``flow`` (``phase_skew_ps``, ``phase_net_faults``); ``cosim_check``;
       ``clkgen_tb``
     - closed: in the routed flow each ph_t output and ph_d1 is one flop, one
       port buffer and the port; skew 19.6 ps at slow (``flow``, sky130hd, CI run of commit 54f5d4c, at 35 % utilization and density 0.55; 57 ps at the old floorplan after the six-period reset),
       phase error 1e-12 ns (``cosim_check``), no failed check (``clkgen_tb``,
       Icarus and Verilator)
   * - E2
     - Ci1 drawn as plates moves a1 by +-2.7 % over the capacitor corners.
     - medium
     - Ci1 from the tap unit with the same surroundings, or a1 printed at
       every corner.
     - ``fullscale`` and ``top`` at every corner, extracted
     - closed: Ci1 is 125 units a side of the tap unit in a second 16 x 16
       array with the same guards and dummies, so a1 is a ratio of equal
       units at every capacitor corner (by construction; a1 itself is not
       printed); full scale 0.7995 / 0.7962 / 0.7999 V and
       ``top`` 48 / 49 / 48 ones of 64 (tt / ss_cold / ff_hot, extracted, CI
       run of commit 02e2195)
   * - E3
     - No common-mode path on the summing nodes can restore the dynamic tail
       margin after a 5 ns kick.
     - low
     - Remove the kicks at their source.
     - ``settle`` and ``top`` print the dynamic margin
     - closed, through F1 and F2: the kicks' sources are mended (dummy
       halves on integrator 2's input switches, ctlnom and ``ib`` decoupled,
       the CMFB's output-side switches widened) and DAC1's left plates at VCM
       give the summing nodes a common-mode path each period; ``top`` reads
       124.82 / 151.66 / 377.65 mV (extracted, commit 02529ed)
   * - E4
     - CI's CPU time passes about 3 hours once the model bench joins.
     - medium
     - nonov drivers in 40 MOSFETs in place of 58; the model's transistor
       comparison takes its in-band gain from a short DC run, not a second
       64-period transient; the model-moving fault (the OTA's cascode
       length) aimed at the short ``ota`` bench.
     - README's CI time table
     - open: nonov 40 MOSFETs (a piece of ``alias`` 35 % faster), the model's short DC run and the fault on ``ota`` are in, but CI held to two cores took 17,478 s of CPU and 2 h 29 min 43 s (clean clone of commit 8fb1fe3), above about 9,500 s (``ci-cpu-time`` in the pending list)
   * - F1
     - The summing nodes' common mode is not settled in the counted periods
       and drifts: at ss_cold v1's output common mode swings 0.755 to
       0.822 V until period 24 and the least tail margin, 72.7 to 73.9 mV,
       falls in periods 7 to 9; at tt and ff_hot the summing nodes climb to
       55 and 88 mV above VCMI.
     - high
     - Reset lasts six periods with the CMFB refresh running; DAC1's
       shorted left plates are held at VCM in transfer, which drains the
       precharge switches' injected charge and pulls the summing nodes'
       common mode to VCMI every period; the CMFB's capacitors and switches
       scale with the OTA's k.
     - ``top`` prints each period's common modes and the first settled
       period; rows ``ota_tail_margin`` and ``ota_tail_margin_input_cm``
     - open in part: ``ota_tail_margin`` met at every corner, 124.82 / 151.66 /
       377.65 mV at tt / ss_cold / ff_hot against 82.25 / 73.93 / 318.99 mV
       before; the summing nodes 19.03 / 40.69 / 40.85 mV above VCMI at
       worst over the counted period ends, within 30 mV at tt only; common
       modes settled from period 9 at tt and 11 at ff_hot, while at ss_cold
       v1's common mode moves about 35 mV with the bit pattern through period
       72 (``top``, extracted, commit 02529ed; ``sum-cm-30mv`` and
       ``cm-settled-p8`` in the pending list with three attempts)
   * - F2
     - The slot-4 kick on the CMFB's control node is capacitive: ctlnom has
       about 15 fF and no decoupling, and ``ib`` meets the tail's moving
       drain.
     - medium
     - ctlnom and ``ib`` decoupled to VDD inside the OTA, their tracks
       moved away from the phase lines and outputs, the CMFB's capacitors
       over a quiet shield.
     - a copy of ``settle`` at ss_cold saving ctl, ctlnom and ``ib``; the
       extraction's coupling on those nets
     - closed: ctlnom's slot-4 fall 47.58 to 4.64 mV, ``ib``'s rise 3.66 to
       1.73 mV (a copy of ``settle``, ss_cold, extracted); ctl still falls
       62 mV, from the refresh's own connection, which the CMFB's wider
       output-side switches address (F1). Coupling ctl to the tail's drain
       2.31 fF to 0, ctlnom to ``an`` 1.25 to 0.17 fF (extraction). The
       CMFB's capacitors were not scaled with k: twice them settles slot 4 in
       83.44 ns at ss, 1.62 V, 125 C
   * - F3
     - The input-common-mode tail margin row was read from ``settle``,
       which never reaches the running modulator's common mode.
     - medium
     - The row reads ``top`` at ss_cold with the input common mode 0.15 V
       above VCM.
     - row ``ota_tail_margin_input_cm``
     - closed: the row reads ``top`` at ss_cold, 150.55 mV at -0.15 V and
       151.09 mV at +0.15 V, so -0.15 V is the worse sign and the row's
       (``top``, extracted, commit 02529ed)
   * - F4
     - The CMFB's loop and start-up benches loaded the outputs' common mode
       about four times too heavily, and the loop was broken between two
       equal gate capacitances, which read the margin 30 to 60 deg high.
     - medium
     - ``loop`` puts each slot's branch on one floating left-plate node with
       its extracted capacitance and breaks the CMFB loop from a
       ground-referenced source; ``ota`` starts the cell up inside
       integrator 1's network from either rail.
     - ``loop`` row ``cmfb_phase_margin``, ``ota`` row ``cmfb_startup``,
       every corner
     - closed: on the circuit's load the CMFB's margin is 82.51 / 68.26 /
       83.83 deg and its start-up 4 / 6 / 4 periods with the minimum
       switches, and 84.08 deg at ss_cold and 6 periods with integrator 1's
       wider switches (``loop``, ``ota``, schematic); the outputs' common
       mode settles within reset in ``top`` at every corner, as ``ota``
       shows
   * - F5
     - The model held its unit capacitance, sampling instants, DAC1 and
       integrator 2 at ideal values.
     - medium
     - The model bench measures each parameter at its corner.
     - ``model`` row ``model_alias_match``; ``doc/model-records.md``
     - closed: the model measures its instants, unit, plates, DAC1, Ci1 and
       both gains at its corner; ``model_alias_match`` 0.180 / 0.405 / 0.356
       dB before DAC1's VCM switches, 0.19 dB at tt after them, and the
       source curve within 0.17 and 0.19 dB of the transistors at 1 and 100
       ohm (``model`` and ``alias``, tt, extracted, commit 085f3fb)
   * - F6
     - The rejection falls under 40 dB at 1 kOhm a side, since each branch
       samples with a different capacitance on the input.
     - high
     - Padding dummies beside branches 2, 3 and 4.
     - ``alias`` at the datasheet's largest source; the model's curve
     - open, not built: ``padded-input`` in the pending list
   * - F7
     - The specification's rounded taps give away 16.6 dB of the technique.
     - low
     - A second build with taps 15 : 19 : 36 : 19 : 15 from the same
       generator, held by its own rows.
     - ``signoff/int1_core_fine.toml``, ``alias_fine``
     - open, not built: ``int1_core_fine`` and ``digsieve_fine`` in the
       pending list
   * - F8
     - ``.options bypass=1`` moves v1 at the period ends by up to 569 uV.
     - medium
     - Never set bypass; keep KLU; count ``top``'s time points before and
       after any change to its clock path.
     - ``top`` prints ``points_per_period``
     - closed: no deck sets bypass; ``top`` prints 1,184 to 1,244 points a
       period, against 1,415 with 10 ps clock edges and a 2 ns largest step
   * - G1
     - The second build's every-corner rows would go unjudged.
     - medium
     - Its whole sign-off as a make target outside CI, recorded with its
       failures; CI holds its drawn core and ``alias_fine``.
     - the make target's report; the CI rows
     - open, not built: ``digsieve_fine`` in the pending list
   * - G2
     - Revision 5's benches put CI at 35 to 49 minutes.
     - medium
     - ``top`` first: a pad's 1 ns clock edges and a 5 ns largest step;
       the second build's long runs outside CI.
     - README's table of each bench's CPU time and the wall time of an idle
       clean-clone run
     - open: ``top`` makes 1,161 to 1,251 points a period, against 1,415;
       CI took 1 h 32 min 2 s and 28,114 s of CPU on this machine's 8 idle
       cores (clean clone of commit fc23853; 33 min 50 s and 9,955 s for the
       same benches on the earlier machine, commit 54f5d4c), against 30
       minutes (``ci-cpu-time`` in the pending list)
   * - G3
     - A sinc3 alone at the band's Nyquist rate folds unrejected images
       into the band.
     - high
     - The datasheet gives each rate's bandwidths and image band; R = 12.
     - ``sinc3_tb``'s image figures
     - open, not built: ``sinc3`` in the pending list
   * - G4
     - Words after reset and after a rate change are wrong but strobed.
     - high
     - The decimator restarts on a rate change and on leaving reset;
       ``valid`` rises on the third word.
     - ``sinc3_tb``, ``sinc3_reset``
     - open, not built: ``sinc3`` in the pending list
   * - H1
     - ``loop`` reads integrator 1's phase margin by voltage injection alone,
       which overstates it.
     - medium
     - None in the circuit: README and datasheet call ``loop``'s margins
       upper bounds.
     - ``loop``
     - closed in the documents; the row still reads voltage injection alone
