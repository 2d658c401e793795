# Design review table

The findings of the plan's design review (revision 1, fifteen findings R1-R15)
and of the second review of the plan (three cases), each with the run that
shows it and its status now. "Shown" means the named bench printed the figure
at the corners named; the figures are in the README's table and in
`signoff/pending` where unmet. All runs below are on the schematic.

## First review, R1-R15

| id | finding (short) | run that shows it | status |
|---|---|---|---|
| R1 | mid-rail switches dead at ss_cold | `switch` (Ron*C 0.05-0.85 V, every corner; project row `switch_ronc`); `settle` and `alias` at ss_cold | shown: worst Ron*C 14.9 ns at ss_cold (limit of the project row 25 ns). The run found two more dead-band switches (DAC's REFP switch, integrator 2's input switch); both were changed, see design notes |
| R2 | PMOS-input OTA headroom at ss_cold | `ota` prints tail_margin_mv | shown: 88 mV at ss_cold, 93 mV at tt. VCMI at ss_cold is 0.289 V, below the planned 0.3-0.6 V clamp (bias cell has no lower clamp): listed in `signoff/pending` as `plan-vcmi` |
| R3 | reset and start-up set no CM point | `top` from both CMFB control nodes at VDD, prints v1_cm_p8_v and v2_cm_p8_v | shown: v1 CM at period 8 is 0.818 / 0.771 / 0.909 V at tt / ss_cold / ff_hot against VOCM 0.820 / 0.737 / 0.900 V |
| R4 | comparator races DAC2 | `top` prints race_ns (time from integrator 2's transfer end to a change of d) | shown: 50.3 / 50.6 / 50.1 ns at tt / ss_cold / ff_hot (plan: at least 40 ns) |
| R5 | sampling skew unchecked | `alias` applies +-10 ps in the worst sign pattern; `flow` prints phase_skew_ps | alias: shown. flow: not built (`flow`, `phase-skew` in pending) |
| R6 | one IBIAS for two OTAs; no VCMI cell | `bias` cell in every bench | shown; each OTA's current is printed by `ota` (idd_ua), not by `top`: the OTAs share the VDD net in `top`, whose deck does not split it |
| R7 | int2 had no summing-node ports | `int2` has sump/sumn; `top` ones density | shown: 0.734 / 0.766 / 0.750 |
| R8 | settle bench left out DAC1 | `settle` holds `dac`; slot 1 = branch 1 + DAC1; prints worst_slot | shown; DAC1 now adds to branch 1 (second review, case 3) |
| R9 | AC benches had no DC point | `ota` and `loop` state their servo and print the operating point | shown |
| R10 | offset drift corrupts the alias fit | `alias` fits DC + ramp + sine, prints al_ramp_uv | shown |
| R11 | budget did not add up; coupling | `alias` on the extracted core; `model` fed the tap shares | alias prints each tap's complex share on the schematic; extraction and the model are not built (`drawn-core`, `model` in pending) |
| R12 | benches overrun CI | README's CI time table | shown (README) |
| R13 | integrator swings understated | `ota` gain_swing_db at +-0.235 V per side | shown: 68.1 dB at ss_cold |
| R14 | noise stretch row had no room | `noise` at every corner | shown: unmet (113-195 uV against 100 uV), listed as `stretch-noise` |
| R15 | SNDR tone choice | `model` prints tone and record length | not built (`model` in pending) |

## Second review of the plan (three cases)

1. **No row limits the clock generator's phase skew.** Holds for the plan:
   the flow bench only printed phase_skew_ps. Not built yet: the flow is not
   part of this first cut. The rule is written into the pending row
   `phase-skew`: the flow bench shall hold phase_skew_ps at most 20 ps, over
   the flow's slow and fast corners, at the five ph_t outputs with their real
   nonov loads, as a project row of `signoff/digsieve.toml`.
2. **The hot, low-bias, slow case is never run.** Holds: ss, 1.62 V, 8 uA,
   high caps at 125 C is not one of the three locked corners. Fixed: the
   project row `transfer_settling_hot` runs the settle bench at ss_cold's
   process, supply, bias and caps with the temperature at 125 C, held to
   80 ns. With the first OTA it read 84 ns; integrator 1's OTA now has two
   copies of its signal path (ota k = 2), and it reads 53 ns.
3. **The settle bench leaves out the largest step and integrator 2's load.**
   Holds. Fixed: slot 1 runs with d = 0, so DAC1's charge adds to branch 1's
   (38 Cu x 0.4 V per side at full scale), and integrator 2 with its DAC is
   connected to v1 and switched as ph_i2 does (transfer in slots 1-2, tracking
   v1 from the start of slot 3). The load found a slow tail at ss_cold from
   integrator 2's input switch (design notes).
