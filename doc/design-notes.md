# Design notes

Each design failure met on the way: what failed, its cause, its fix. Figures
name their run (bench, corner, netlist). Newest at the end.

## Switches and DAC

**REFP switch too slow at ss_cold.** The first DAC switched its left plates
from VCM to REFP/REFN in the 100 ns transfer, through a 10/10 um TG per 25 Cu.
The `switch` bench (ss_cold, schematic) gave Ron*C = 28 ns at REFP = 0.85 V:
seven time constants alone would take 196 ns. Cause: 0.85 V at 1.62 V and
-40 C is the dead band of review R1, and the PMOS, its well on VDD, has
Vbs = 0.77 V of body effect; widening it to 60 um made Ron*C worse (59 ns, as
the NMOS half shrank to 5 um). Fix, two parts: the REFP switch's PMOS sits in
its own n-well tied to REFP (15 ns for 25 Cu at ss_cold), and the reference is
taken while the DAC tracks, not in transfer: each side's left plate charges
to REFP or REFN by d (settled from s5, about 240 ns before se opens), and the
transfer shorts the two left plates, which meet at VCM through a TG that sits
at 0.45 V. A deviation from architecture section 4, written in the `dac` cell.

**Integrator 2's input switch in the dead band.** A 4/8 um TG for Cs2 = 10 Cu
gave Ron*C = 77 ns at 0.87 V (`switch`, ss_cold, schematic): v1 sits at VOCM
= 0.8 V +- 0.24 V, where at 1.62 V, -40 C neither half conducts well, and
integrator 2 has 300 ns to track. Cause: the plan checked the switches at
VCM, not at the OTA's output common mode. Fix: 16/40 um, 15 ns (20 tau in the
track).

**Integrator 2's left plates at VCM would walk its summing node.** Found by
analysis while writing `int2`, before any run: v1 sits at 0.8 V, so moving
Cs2's left plates to VCM = 0.45 V in transfer puts 0.35 V x Cs2 of common-mode
charge on the summing nodes each period, and their common mode settles about
0.35 V below VCMI. Fix: the two left plates are shorted together in transfer,
which moves only the differential charge. A deviation from architecture
section 4 (int2 has no vcm port), written in the `int2` cell.

**DAC2's gate drivers under the kit's minimum width.** Sizes scaled with n
gave 0.32 um NMOS for n = 4; ngspice stopped with "could not find a valid
modelname". Fix: max(0.42 um, 0.08 um x n).

## Comparator

**Hysteresis from the latch's load.** The first StrongARM drove the NAND SR
latch directly and held its last decision against inputs up to 5-10 mV
(`comparator`, tt, schematic, reltol 1e-5). Cause: the NAND inputs' capacitance
depends on the state the latch holds, so the StrongARM's two outputs saw
unequal loads. Fix: two inverters on each side between the StrongARM and the
latch; then +-1 mV and +-0.1 mV after a +-0.4 V decision are right at every
corner.

**Wrong 1 mV decisions in the simulation only.** With ngspice's default
reltol = 1e-3 the +-1 mV decisions came out wrong. Cause: the tolerance allows
about 0.8 mV of error on the latch's nodes. Fix: reltol = 1e-5 in the
comparator bench. The benches that hold the whole loop keep the default,
where a wrong decision near 1 mV is a quantisation error the loop absorbs.

**Offset.** A 4/0.3 um NMOS pair gave 6.0 mV offset sigma (a ramp bench in
ngspice with the kit's mismatch on, seeds 1-20, tt). Cause: the pair's area.
Fix: 6/0.6 um gives 3.0 mV (seeds 1-12), at 2.6 times the kickback (5.5 to
14 fC at tt).

## Integrator amplifier and bias

**PMOS threshold much higher than planned.** pfet_01v8 needed Vsg of 1.0 to
1.2 V at 20 uA with W/L = 20 (operating-point runs, ss_cold). Fix: a 48/0.5 um
input pair near weak inversion, and 20/1 um units at low density for the
reference and the tail, for a small Vdsat and a usable ib pin voltage.

**False operating point with the CMFB servo.** An unbounded DC servo on the
CMFB control node drove it to -7.5 V, turned the CMFB switches on and pulled
ib negative (`ota`, .op). Fix: the servo is clamped between the rails and has
a .nodeset.

**First VCMI of 0.09 V.** The triode PMOS that sets VCMI's drop was 3 times
too resistive. Fix: 3.6/3 um.

**Gain 63.8 dB with L = 0.5 um cascodes** (`ota`, tt). Fix: L = 1 um, 69.9 dB.

**CMFB left a 42-58 mV output common-mode error.** A switched-capacitor CMFB
settles where the currents balance, not at the nominal control level its
refresh capacitors carry. Fix: a quarter-scale replica half-circuit makes
ctlnom; the replica's input-current source got a PMOS cascode (the tail's
channel-length modulation was off), and the real top sources and folding
sinks were built from the replica's finger widths (narrow-width effect).
Error from 64 mV to about 2 mV.

**CMFB slow and offset.** A refresh/main capacitor ratio of 2.5 took 5
periods from a rail start; raised to 5. A 1 um switch NMOS left about 7 mV of
charge injection; 0.42 um leaves 0.6 mV at tt.

**Settling at ss, 1.62 V, 125 C, 8 uA missed 80 ns** (second review, case
2): 84 ns (`settle` with the project row's condition, schematic), slot 3;
the OTA slewed for 30 ns and then settled with tau = 7.6 ns (gm1 = 0.25 mS
there). A 1.5 times reference current as a trial gave 62 ns but cut the
tail's headroom to 44 mV. Fix: integrator 1's OTA takes two copies of its
signal path (ota parameter k = 2, m on every signal device, the same
densities and headroom): 53 ns, for 85 uA (0.15 mW) more at tt (`ota`: 207 against 121 uA).

## Clock generator and drivers

**vlnggen's output name.** With .sv sources vlnggen wrote ".so" and
"_obj_dir", as it names its output after a *.v argument, and it exits 0 when
Verilator fails. Fix: the Makefile renames the object and fails when none
was made (tried with a broken source).

**d_cosim's model path in a cell.** d_cosim could not load "$ROOT/..." from
a listed cell: signoff substitutes $ROOT in decks and in files they
.include, not in listed cells. Fix: the top deck supplies the .model line.

**Phase edges moved by 0.1 ns with 0.3 ns CLK ramps.** The adc_bridge acts
at the first time point past its threshold and does not interpolate. Fix:
10 ps CLK edges in every deck that runs clkgen.

**Sampling instant depended on k.** Widths multiplied by k gave t_se
differing by 2.5 ps (ff_hot) to 6 ps (ss_cold) between k = 1 and 2.4 (`nonov`):
2.4 times the width gave 2.47 times the current (narrow-width term, bins).
Fix: fixed unit widths with m = k: 0.1-0.2 ps.

**Unequal non-overlap gaps.** The se-to-s gap was 0.6 ns shorter than the
others, 1.76 ns at ff_hot against 2 ns. Cause: the loaded stage switches
through its NMOS for that gap and its PMOS for the others. Fix: a longer,
narrower NMOS in that delay: 2.30/2.48/2.51 ns at ff_hot.

**CMFB refresh kicked integrator 1's settling.** With ph_cm rising in s7
(mid-transfer of slot 4, as the architecture's timing table had it), the
refresh capacitors drew a differential charge from v1 50 ns into slot 4; it
had not settled by 80 ns (`settle`, tt: 83 ns). Fix: ph_cm is high in s6-s8:
its nonov connects the CMFB together with branch 4's transfer, after branch
3's transfer switch has opened (not at the same edge as that switch, which
would leave the kick on branch 3's charge), and it falls mid-transfer at s9.
Slot 5 now reads about 50 ns at every corner: the CMFB's disconnection at
s9 is the last disturbance.

## Integrator 2's input switch, second round

**A slow tail on v1 at ss_cold.** With the 16/40 um TG (PMOS well on VDD),
the settle bench read 101 ns at ss_cold (slot 5; slots 3 and 4 also past
80 ns): Cs2 kept charging through the switch for tens of ns after the OTA had
settled, and v1 followed. Cause: the dead band again (44 kohm at 0.85-0.9 V).
Fix: the PMOS half sits in its own n-well on the driven side (v1p, v1n):
9.5 kohm, Ron*C 3.4 ns (`switch`, ss_cold); settle 51 ns at ss_cold.
Seen and not yet mended: that PMOS's gate-to-well capacitance now couples its
gate edge into v1's common mode, about 0.25 V at tt when the switch opens
(s0) and the opposite when it closes (s4); the CMFB's continuous path brings
the common mode back within about 2 ns, and no row moves. A same-size dummy
overcompensated (-0.15 V); a sized dummy is left for the next round.

## Benches

**The alias bench would have overrun CI.** Its first deck ran with reltol =
1e-5 and gear integration (review R12 asks for tight tolerances only where
the fit needs them): 21 s per simulated period at tt, 48 minutes for one
sample's two 64-period runs, and nine samples. Measured on 5 periods: 21 s
(1e-5, gear), 10 s (1e-4, gear), 8 s (1e-4, trapezoidal), 3 s (default
tolerances) per period. The full run at tt (schematic, no mismatch) gave
46.23 dB with reltol = 1e-4 and 46.02 dB with the defaults, fit residuals
4.6 and 6.9 uV against a 0.39 mV alias step. Fix: the defaults with KLU,
and the 0.2 dB between the two runs is recorded as the bench's numerical
uncertainty at tt.

**The first planted fault went uncaught.** The fault that puts a plain TG's
PMOS gate on en was aimed at the switch bench, whose integrator 2 and REFP
switches had meanwhile become discrete devices written into the bench. In
the fault's run the worst Ron*C moved only from 13.9 to 14.8 ns at ss_cold:
the NMOS half alone carries every plain TG's range, the 0.85 V input
included. Fixes: the well-tied switch became a cell of its own (`tgwell`),
used by `dac` and `int2` and instantiated by the switch bench, so the bench
measures the cells' switches and not copies; a second fault puts `tgwell`'s
PMOS gate on en, and the bench sees 14,000 ns at ss_cold. The first fault
stays in as a listed miss.

## Drawn OTA

**Finger widths moved the drawn OTA's output common mode.** The first drawn
OTA split devices into fingers of other widths than the schematic's. Its
extraction, closed loop with the CMFB running at tt (a check deck that holds
the schematic `ota` at k = 4 beside the extracted cell, not a project bench),
settled the output common mode 83 mV below VOCM: the replica's input source,
drawn as five 2.5 um fingers instead of one 12.5 um device, fell into another
model bin and raised ctlnom by 85 mV. Drawn as one finger, it left 0.827 V
against VOCM 0.818 V (schematic: 0.816 V). The schematic given the drawn
widths reproduced 0.826 V, and its tail alone back at 20 um fingers gave
0.818 V: the replica's input source follows the tail's current density only
at the schematic's width, since the model's width terms differ inside a bin.
Fix: every drawn finger stays in its schematic device's model bin, and the
tail is drawn in 20 um fingers. The extracted OTA then settles at 0.818 V.

## Drawn first integrator

**The MIM units failed Magic's capm.11 at the first pitch.** With the units
8.4 x 6.6 um apart and a metal3 guard between the columns, each top plate sat
0.6 um from the guard and 1.2 um from the next row's bottom plate, where the
kit asks 1.34 um from a MIM plate to any metal3 that is not its own. Fix: a
pitch of 9.0 x 6.8 um, a 0.4 um metal3 guard, and the guard straps 4.3 um off
the ring.

**A via4 on a top plate cannot sit over the plate's contact.** Magic refuses
a via4 painted in the parent over the via3 field of a generated MIM cell.
Fix: each column leaves the array on metal5 through a via4 on a metal4 tab
that runs beyond the plate into the gap below it, and Ci1's plates do the
same.

**A second run of the script drew over the first.** Magic read back the
int1_core view that the previous run had written, so old geometry and an old
amplifier stayed under the new one and the extraction showed nonsense
devices. Fix: the script deletes its old views before it loads the cell, and
`make layout` deletes the GDS first and fails on any script error.

**The amplifier's inputs were open in the core's LVS.** The amplifier passed
its own LVS, but in the core its input pair and its CMFB output were loose:
the channel below Ci1 was joined to the summing and output tracks by metal3
extensions that began at x = 130 um, where those tracks had already ended.
Fix: the extensions start at the tracks' beginning. LVS then matched 321
devices and 42 ports.

## Second cut

The second cut takes the 5.2 um unit for integrator 1 (taps, DAC1, Ci1),
doubles every switch per unit and gives integrator 1's OTA k = 4. Every
MOSFET now carries its junction areas (0.29 um of diffusion beside each gate,
fingers of at most 5 um), the well-tied switch carries its n-well's junction
to the substrate, and the nets listed in the cells carry estimated wire loads.
Figures below are from the schematic with these loads (int1_core written
with `--wire-loads`), run with `signoff sim`.

**Summing nodes held 0.13 V above VCMI after reset.** Charge transfer at
ss_cold took 83.5 ns (slot 4, `settle`, ss_cold), and the OTA's tail went
54 mV into triode during the transfers. Cause: in reset the outputs'
common mode rises from about 0.06 V to VOCM, and Ci1 pushes that step (about
9 pC for the two sides) through the summing nodes and the reset switches into
VCMI. The replica that made VCMI can only sink its IBIAS, so VCMI rose from
0.29 to 0.415 V and was still 0.11 V high when reset ended; the summing
nodes kept that level, since only the branches' small share of charge pulls
them back. The larger Ci1 of the second cut doubled the charge. Fix: VCMI
comes from a unity-gain buffer in `bias` (a copy of the OTA's pair and tail
on an NMOS mirror, 20 uA), the replica only sets its input. Settling at
ss_cold went to 40.96 ns (slot 3), the summing nodes end each window within
10 to 38 mV of VCMI, and the tail stays out of triode (`settle`, ss_cold).
The buffer adds 30 uA from VDD.

**Input common mode (review C6).** With each branch's left plates shorted in
transfer, the input common mode no longer reaches the summing nodes. At
ss_cold, with the input 0.15 V below and above VCM, settling takes 42.51 and
41.69 ns (40.96 ns at VCM) and the summing nodes' common mode moves by
0.29 mV between the two (`settle`, ss_cold, `vin_cm_offset` = -0.15 and
+0.15 V). The OTA's tail margin with that shift on its inputs is 83.5 and
83.2 mV (`ota`, ss_cold). The worse case of each is kept as a project row
(`transfer_settling_input_cm`, `ota_tail_margin_input_cm`).

**Integrator 2's well-tied switch kicks v1's common mode.** Measured before
sizing any dummy, with integrator 2's phase moved 50 ns ahead of slot 1 so
that nothing else moves v1 (a copy of the settle deck at ss_cold): v1's
common mode jumps +66 mV when the switch opens and -63 mV when it closes,
is within 11 mV after 10 ns, 3.7 mV after 20 ns and 1.1 mV after 50 ns.
The differential output moves by 1.6 mV at the opening. In the product the
opening falls on slot 1's transfer and the closing on slot 3's; both slots
settle in 34 and 41 ns at ss_cold. No dummy is needed: the kick is common
mode, the bottom plate has already opened, and no row moves.

**Comparator kickback from integrator 2.** With integrator 2 as its source
(`kick`, int2 with DAC2 and the comparator, v1 held at VOCM +- 25 mV), the
decision moves v2's differential output by up to 8.0 / 7.4 / 13.3 mV while
the latch regenerates and precharges (tt / ss_cold / ff_hot) and by -1.33 /
+0.93 / -0.76 mV 2 ns after clk rises, when d is decided. What is left 5 ns
before integrator 2's next transfer is 1.8 to 2.6 uV: the OTA absorbs the
kick and no charge stays on Ci2. The 1 mV at the decision instant acts as a
quantizer offset, which the loop shapes, and is smaller than the
comparator's offset sigma of 3.9 mV (`cmp_offset`, tt, 20 fixed-seed
samples, 0.5 mV steps, -8.25 to +7.25 mV).

**Bias currents against IBIAS.** The mirrors of `bias` deliver 0.999 /
0.982 / 1.010 of IBIAS to each OTA's ib pin (tt / ss_cold / ff_hot, `ota`,
`ib1_ratio` and `ib2_ratio`); the low one at ss_cold comes from the mirror's
lower Vds against its diode.

**VCMI below 0.3 V at ss_cold.** VCMI reads 0.294 V at ss_cold (`ota`),
under the 0.3 V that the plan gave as its lower end. What binds is the
tail's margin, so a project row holds it: `ota_tail_margin`, at least 80 mV
at every corner (91.3 / 83.3 / 380 mV at tt / ss_cold / ff_hot, `ota`). A
lower clamp would raise VCMI and cut that margin.

**Nonov drivers with twice the load.** Doubling the switches per unit
put branch 3's driver at k = 4.8, past the cell's range of 2.8, since the
first gate's dummy was 3 - k. Fix: the dummy is 5 - k and the first gate is
3.33/6.67 um (from 2/4 um), so the first gate keeps its fan-out of 2.4 and
loads its flop alike in every copy; the stages after it keep m = k. Branches
take k = 2, 2.46, 4.77, 2.46, 2, DAC1 3.8. The `nonov` bench with 50 fF * k
on each output gives, at ff_hot, gaps of 2.39 / 2.37 / 2.42 ns (k = 1 / 2.4
/ 4.77), edges of 0.19 ns and 0.1 ps between the sampling instants of k = 1
and 4.77; the first cut's cell in the same deck gave 2.30 / 2.29 ns and
0.18 ns. At ss_cold the new cell gives 3.29 ns gaps and 0.32 ns edges
(first cut 3.06 ns, 0.31 ns). The gaps grew by the junction areas now on the
delay elements.

**Settling of the second cut.** Worst slot to 0.1 %: 50.93 ns at tt, 40.96 ns
at ss_cold, 51.25 ns at ff_hot, 50.50 ns at ss, 1.62 V, 125 C, 8 uA (`settle`,
schematic with wire loads). Slots 1 to 4 settle in 12 to 44 ns; slot 5 reads
about 51 ns at every corner but ss_cold because the CMFB's disconnection
50 ns into it is its last disturbance, as in the first cut. k = 4 and the
doubled switches need no change.

**Alias fit residual at ss_cold is the third harmonic.** The alias runs at
ss_cold left residuals of 5.9, 6.1 and 6.3 % of the alias step in samples 1
to 3 (26.2 uV against 446 uV in sample 1), over the fit's 5 % bound, so
signoff voids the three runs (rejection 45.22, 45.64 and 45.59 dB as the
fit prints them), against 3.5 uV (0.8 %) at tt (`alias`,
schematic with wire loads). The residual is a clean tone: fitted at three
times 1.9625 MHz it has 36.4 to 37.9 uV at ss_cold and 4.9 uV at tt, and the
residual left after it is 4.0 to 4.2 uV (under 1 %) and 0.6 uV. Cause: the input switches' resistance moves
with the signal where only their NMOS half conducts, so the 0.4 V alias tone
is tracked with a slightly signal-dependent delay, about -67 dB of third
harmonic in the step; it aliases to 112.5 kHz, outside the band. The
rejection figure moves little: 45.22 dB without the term, 45.16 dB with it.

**Run time of the second cut.** The benches that hold integrator 1 run about
three and a half times longer than in the first cut: `settle` about 3.3
minutes a run (57 to 68 s), `alias` about 23 minutes a sample (334 to 432 s),
and `top` passed the 40 minutes that its bench allowed at tt, so it now has
100. The junction areas are not the cause: the settle deck cut to 2.6 us ran
69.5 s with them and 70.3 s with every ad, as, pd, ps and the well diodes
removed (tt, schematic, one run each). Most of the rest is the machine's
load, not the circuit: the first cut's settle deck, run again beside the
second cut's runs with the load average at 6 to 8, took 392 s against its
57 to 68 s in the first cut's CI, and the second cut's deck took 315 s in the
same conditions (tt, schematic: 9,900 time points and 31,000 iterations, and
the same within 1 % with the junction areas or the well diodes removed). The drawn core's
extraction adds about 1.7 times on top (`settle`, tt: 8.7 minutes extracted
against 5 minutes on the schematic, side by side). The CI time table in the
README has the figures of a whole run.

**OTA gain at the swing drops at ff, 1.62 V, 125 C.** At the crossing of
fast transistors, heat and the low supply, integrator 1's OTA keeps 67.7 dB
at VOCM but gives 52.9 dB at +-0.235 V a side, against 68.1 to 68.8 dB at
the three corners (`ota`, crossing x_ff_hot_lowv, schematic). VOCM sits at
0.736 V there, so the outputs reach 0.50 and 0.97 V. The gain row, read at
VOCM, holds; the plan's 66 dB at the peak swing does not. Not mended: the
OTA is being drawn and its sizes are frozen. The fix belongs to the OTA's
cascode bias or to VOCM with the supply, and is listed for the next round.

## The drawn core in the modulator's benches

**A device probe voids the settle run on the extraction.** With the drawn
core in `signoff/digsieve.toml`, every settle run stopped with "no such
device or model name m.xi1.xota.xa.xmpt1" (`settle`, tt, extracted). Cause:
the deck read the OTA tail's saturation voltage from its schematic device,
and the extraction renumbers devices. Fix: the settle bench prints the
tail's least source-drain voltage from its net, which signoff maps to the
extraction; the margin itself is held by the `ota` bench's rows.

**The design bench of the clock generator never ran.** `cosim_check` had no
`.include` of `clkgen_cosim`, so ngspice stopped on an unknown subcircuit
the first time a row asked for it (`cosim_check`, tt). Fix: the include, and
the row `cosim_phases` that holds every edge within 1 ns of the timing table.

**Planted faults no longer applied.** The switch faults were patches of the
first cut's `tgate` and `tgwell`; the junction areas changed the lines they
edit, so `patch` refused both, which signoff counts as a failed fault, not a
catch. Fix: both patches written again against the current cells, and each
checked at the three corners: `tgate_pmos_gate` reads 0.81 to 1.52 decades
on `switch_off` (limit 3), `tgwell_pmos_gate` 127 us of Ron*C at ss_cold
(`switch`, schematic).

**The switch bench could not see a switch that never opens.** With the
plain TG's PMOS gate on en, the on-state Ron*C moved only from 13.9 to
14.8 ns at ss_cold (first cut). Fix: the bench measures each switch off at
both ends of its range, with the sizes it reads from the cells; a clean
switch is off by 4.5 to 6.9 decades over its worst on resistance, the
faulty one by 0.8 to 1.5.

**The drawn core's extraction does not fit CI's time.** With `int1_core`'s
layout in the modulator's configuration, each alias run took about 62
minutes with eight side by side (a CI run on this 8-core machine, stopped
after the first of each run's two transients had taken 31 minutes), against
the bench's 60-minute allowance and CI's 120 minutes for the whole run, the
three whole-circuit runs still to come. Cause: the extraction holds every finger as
its own MOSFET, 489 in the core against 121 instances in its schematic, and each step
of the alias deck costs 1.6 times the schematic's (6 us of the deck on an
idle machine: 110 s against 68 s, with 8,300 and 8,500 time points and 36,000
and 37,000 iterations). The machine's eight threads also give only about 3.3 runs'
worth of throughput: the same 6 us took 264 s with eight runs side by side.
Fix: the fingers merged, two notes below; until then the modulator's
benches held the core's schematic with its estimated wiring.

**A longer time step does not pay for the extraction.** With the alias
deck's largest step raised from 2 ns to 5 ns and 10 ns, one run on the
extraction at tt (no mismatch, three runs side by side) took 2,032 s and
1,976 s of CPU against 2,215 s, and the alias step moved by 0.14 %
(425.4, 426.0 and 425.4 uV; `alias`, tt, extracted). Cause: the time points
follow the drivers' edges, not the step limit. The deck keeps 2 ns.

**Fewer devices in the extracted core.** The OTA holds 148 of the 489
extracted fingers, so wider switch fingers alone would save little. Each
finger of one transistor shares its gate, bulk and drain-source pair with
the others, so `make merged` takes the core's extraction from `signoff extract`
(flat, with the schematic's net names) and writes each such group as one
instance (m = fingers, junction areas and perimeters summed and
shared out, capacitors untouched): 104 MOSFETs where the extraction has 489
(`scripts/merge_fingers.py`, with its tests). On it the settle bench gives
60.5 ns at tt, the figure of the signed-off extraction (60.50 ns; `settle`, tt,
merged and extracted), 61.43 ns at 125 C and 60.27 ns with the input common
mode 0.15 V low. One alias run on it at tt, with no mismatch, took 453 s of
CPU with six other runs beside it, against 2,215 s on the extraction as drawn
(`alias`, tt, merged), and read 45.43 dB with the same alias step
(425.3 uV against 425.4 uV). The merged extraction is now what the
modulator's benches simulate (`signoff/digsieve.toml`, built by `make`).

**The whole-circuit bench could not start on the extraction.** The first
`top` run on the merged extraction stopped at once with ".ic syntax error"
(`top`, tt, merged). Cause: the bench set the CMFB control node of
integrator 1's OTA by its schematic name, `xdut.xi1.xota.ctl`. The
extraction is flat, so that node is `xota_ctl`. signoff maps a schematic
name to the extraction's in `settle`, whose deck holds the core itself, but
did not map it here, where the core sits inside `digsieve`. ngspice 45 then
stops on an `.ic` whose node is missing when its value is a parameter (a
literal value only warns). Fix: the bench names the
extraction's node, `xdut.xi1.xota_ctl`; a wrong name still stops the run,
and the bench no longer runs on the core's schematic.

**The mismatch record is tighter than the plan.** Thirty fixed-seed samples
of `alias` at tt on the merged extraction read a mean of 45.46 dB, a sigma of
0.24 dB and a worst of 45.00 dB: none under 40 dB and one under 45 dB
(`make mismatch`, 14,858 s of CPU, six runs side by side). The plan
(architecture, section 5) expected a median of 46.8 dB with 16 % of parts
under 45 dB, at 0.54 % a unit. Cause: the kit's MIM model on this machine
draws each unit with a sigma of `sw_mm_cmim` / sqrt(W L) with `sw_mm_cmim` =
4.7e-3, which is 0.090 % for the 5.2 um unit; three units in one operating
point read 57.22, 57.28 and 57.29 fF. The mean sits 2 dB under the ideal
taps' 47.4 dB, and the run without mismatch reads 45.43 dB: that loss is
the same in every sample, and this record does not tell its cause. No
change: the unit stays at 5.2 um, the size that the plan's figure asks for.

## DAC1 and Ci1 in the core's arrays

**DAC1 beside the drawn core gave a full scale 5 % low.** With DAC1 as the
schematic `dac` cell next to the drawn core, the input coefficient was
25 x 60.3 / 7580 = 0.199 against DAC1's 0.189, a full scale of 0.76 V in
place of 0.8 V (review D1). Cause: every drawn tap unit carries 3.02 fF of
top-to-bottom plate edge that the schematic DAC1 lacks, and Ci1's plates
were sized with the perimeter term of the kit's other MIM model, which the
simulations do not use. Fix: DAC1's 25 units a side are drawn in the tap
array with the same surroundings, and the core carries DAC1's switches and
gating.

**Ci1's plates and the 5.2 um unit followed the cap corners apart.** The
simulated MIM model is ca (w + dw) (l + dw), with dw from 0.055 to 0.245 um
over the cap corners, so a1 read 0.2054 at ss_cold and 0.1948 at ff_hot for
plates sized at tt (review E2). Fix: Ci1 is 125 units a side of the same
5.2 um unit, in a second array with the same guards and dummies. Its edge is
3.26 fF a unit against the taps' 3.02 fF (`make coupling`, Magic
extraction), which leaves a1 about 0.4 % under 0.2 at every corner.

**The PMOS row's bodies were open in the first LVS.** The two REFP
precharge PMOS sit in n-wells of their own on `refp`, and the row's `vdd`
rail was broken around each of them. The pieces left and between carried no
`vdd`, so 18 PMOS bodies were unmatched (`signoff run signoff/int1_core.toml
--only lvs`). Fix: the two REFP PMOS lead the row and its rail begins after
them.

**The switch bench lost DAC1's switches.** `benches/switch.py` read DAC1's
sizes from the `Xd1` instance in `cells/digsieve.spice`, which is gone now
that the core holds DAC1. Fix: the bench reads the REFN switch and the two
REFP MOSFETs from the core's cell, and checks that the REFP PMOS's well is
on its source.

**DAC1's full scale read 0.7943 V at ss_cold.** The `fullscale` bench gave
0.7990 V at tt and 0.7999 V at ff_hot but 0.7943 V at ss_cold, under the
row's 0.796 V (extracted core). Cause: near REFP the REFP switch's NMOS is
off at 1.62 V and -40 C, and its PMOS, with 0.85 V across its gate, ends the
precharge close to its threshold. The left plate ended 0.83 mV short of
REFP after 400 ns of tracking, still rising. Fix: each REFP PMOS is 150 um,
30 fingers of 5 um, 3.8 times the `dac` cell's 39.5 um. The same extraction
with that PMOS at 2 and 4 times its width read 0.7959 V and 0.7970 V, and
the drawn 150 um reads 0.7969 V at ss_cold (`fullscale`, extracted).

**The first full-scale bench read 0.82 V.** One DC input with DAC1 at no
charge, then the references on, gave 0.8186 V and 0.8207 V at tt on the
extraction. Cause: every period carries an offset from the switches' charge
injection, 1.4 mV of v1 in the first period after reset and 2.0 mV in the
second, almost all of it in slot 1, which sits in the input's step but not
in the difference that gives DAC1's. Fix: the bench takes the input's step
from +0.4 V and -0.4 V and DAC1's from two runs that differ only in the
references, each in the same period after reset.

## Model, clock generator and CI time

**The nonov drivers held most of the benches' devices.** Each driver had 58
MOSFETs, so the seven in `alias` and the eight in `digsieve` outnumbered the
merged core's 104 several times over. Cause: three delay elements of four
inverters each, a NAND gate for s, and pre-inverters for sb and tb. Fix: 40
MOSFETs. se is AND(inb, tbx), s follows se through D1 with no gate of its own
(se rises only after tbx, so d1 is never high while tbx is low), sb and t are
driven from s and tb, and each delay element is three inverters with the
long-channel middle one setting the delay. The least gap is 3.71 / 4.50 /
3.47 ns at tt / ss_cold / ff_hot (`nonov`, schematic), against 2 ns. A 6 us
piece of the alias run at tt on the merged extraction took 37.7 s of wall
time with the new drivers and 58.3 s with the old ones (plain ngspice, the
two side by side). `alias` at tt then read 45.55 to 45.84 dB over its three
samples (`signoff sim`, merged extraction), and the 30-sample mismatch
record moved from a mean of 45.46 dB and a worst of 45.00 dB to 45.78 dB
and 45.11 dB, sigma 0.37 dB (`make mismatch`, tt, merged extraction).

**The phase skew was 54 ps after the first routed flow.** The stock flow
put delay buffers (clkdlybuf4s15_1) on the output ports, scattered the pins,
and left flop-to-port wires of different lengths, so ph_t1 to ph_t5 spread
by 54 ps at the slow corner against 20 ps. Fix: the five ph_t pins stand in
order on one edge (flow/io.tcl), every port gets a buf_4, and the
clkdlybuf4s cells are barred. The skew then read 24 ps, and 10.4 ps at slow
and 2.2 ps at fast once the pins were grouped (`flow`, sky130hd slow and
fast, each ph_t loaded by 18.6 fF).

**A load of 18.6 stopped global placement.** sky130hd's Liberty counts
capacitance in pF, so `set_load 18.6` put 18.6 pF on each phase, and the
resizer stopped (RSZ-2008). The load is 0.0186 pF: the nonov first gate's
13.54 fF at ff_hot (`gate_load`, the larger of ss_cold's 11.48 fF and it)
plus 5 fF for 50 um of met1.

**Verilator's reset test saw no reset edge.** Verilator starts the reset
synchroniser's output at 0, so when rst_n fell at the bench's start the
phase flops had no edge to reset on until the next CLK edge. The testbench
holds rst_n high for three CLK edges before it pulls it low.

**DAC1's driver loaded branch 1's phase.** ph_t1 fed both branch 1's and
DAC1's nonov first gates, so branch 1 would sample later than the other
branches by the second gate's load (review C9 and E1). Fix: an eleventh
phase flop, ph_d1, with ph_t1's timing, drives DAC1's driver; each phase is
a kept flop instance, since synthesis merges equal registers. In the routed
flow each of ph_t1 to ph_t5 and ph_d1 is one flop, one port buffer and the
port (`flow`, `phase_net_faults`).

**The model read 24.6 dB with ideal taps.** Its first testbench wrote v1
and d at the rise of ph_fs (s9), which falls inside branch 5's transfer, so
branch 5's charge landed in the next period's step and the five taps no
longer added up in one period. Fix: the testbench writes once a period at
the rise of ph_t1, and the ideal taps read 47.45 dB (`test_model_sv`,
Icarus), the figure of the taps' own transfer function.

**The model stood 3.04 dB from the transistors at ff_hot.** The model bench
takes the taps from two DC levels on the extracted core and compares the
model's alias rejection with its own transistor run at 1.9625 MHz. With the
taps taken at +-0.3 V, the model gave 42.93 dB at ff_hot against the
transistors' 45.97 dB, 3.04 dB apart against the 3 dB row, while tt and
ss_cold stood 0.41 and 0.39 dB apart (`model`, extracted core, no
mismatch). Three attempts:
1. Taps at +-0.3 V, with the 100 ohm source lag of each branch in its
   sampling instant: 3.04 dB (42.93 against 45.97 dB).
2. Each slot's step fitted as a tap times the input plus a term in v1 at
   the slot's start, in case the integrator's own state leaked into the
   DC taps: the v1 term came out at 5e-5 of a tap, the taps moved by at most
   4e-4, and the model read 42.92 dB, 3.06 dB apart. Not the cause.
3. Taps at +-0.4 V, the alias run's amplitude: 3.10 dB at ff_hot (42.87
   against 45.97 dB), 0.22 and 1.32 dB at tt and ss_cold (CI run of commit
   cf8f589). An evaluation outside signoff, with the taps deck run in plain
   ngspice, had given 2.25 dB: plain ngspice does not start as signoff's
   runs do, and its taps differed by up to 6e-4, so that figure does not
   count.

The row stayed unmet at ff_hot, listed with its best figure, 3.04 dB, and the
bench kept the taps at +-0.3 V. (The row was met in the CI run of commit
02e2195, and the model now measures each branch's instant: see the last
section before the sizing tables.) The source lag alone does not give the
branches' sampling instants at ff_hot: fitted from the transistor run, the
delays of branches 2 to 5 against branch 1 are -7, -23, +59 and -67 ps
there, not the -20, +18, +108 and -2 ps of the source lag. The next step is
to measure each branch's sampling instant at the corner.

**CI took twice the CPU budget.** The CI run of commit 1aee777 took 22,232 s
of CPU and 61 min of wall time against about 9,500 s. Cause: on this
machine, with up to eight runs side by side, each run takes 2 to 2.5 times
the CPU time it takes with little beside it (one `alias` run at tt 1,001 s
with four beside it, 1,126 to 1,292 s in CI), and the model bench adds three
runs of about 900 s. The cuts made (drivers of 40 MOSFETs, the model's
in-band gain from a short DC run, the model-moving fault on `ota`) did not
bring it under the budget. Not mended: `ci-cpu-time` stays in the pending
list with its records.

**Solver options did not cut the alias bench's cost.** A run of `alias` at
tt takes about 40,000 time points over its two 34.6 us transients, some 580
a period, with four Newton iterations each, and the time goes into the
device evaluations at the drivers' and switches' edges, not into the quiet
stretches between them. A maximum step of 5 ns in place of 2 ns took 1,127 s
of CPU against 1,200 s and moved the rejection from 46.059 to 46.053 dB (tt,
no mismatch, both runs side by side); on a 6 us piece, Gear integration took
251 s against 197 s, and a vntol of 10 uV with an abstol of 0.1 nA took
187 s. None was taken. The settle bench and the model bench's settling deck
now solve with KLU (152 s in place of 176 s for the model's deck at tt).

**CI does not fit 120 minutes on two cores.** The earlier cause above (each
run 2 to 2.5 times dearer with eight beside it) was an estimate from one run
and was wrong. Held to two cores (`taskset -c 0,1`, clean clone of commit
8fb1fe3), `.ci/run` took 17,478 s of CPU and 2 h 29 min 43 s of wall time,
with figures equal to the eight-core run's; eight runs side by side cost
each run only 1.1 to 1.7 times its two-core CPU time, so the two-core sum is
close to the eight-core one. Cause: the nine `alias` runs (two 34.6 us
transients each, about 40,000 time points) and the three `top` runs (72
periods) are three quarters of the time, and both lengths are set by the
rows: one cycle of the row's 31.25 kHz tone is 64 periods, and `top`'s row
counts 64 periods after 8.
Not mended: `ci-cpu-time` stays in the pending list. A cut needs fewer
device evaluations a step (the eight nonov drivers are 320 of the alias
bench's MOSFETs) or fewer time points at their edges.

## Source resistance and unit mismatch in the model

**The model sampled an ideal source.** The model bench folded a 100 ohm lag
into each branch's skew, so the model alone (its records and the datasheet's
curves) had no source and could not give the rejection against source
resistance (review D3). Cause: branch k samples while branch k - 1 is still
in its transfer, so the source drives 76, 76, 73, 58 and 73 units through R_s
at the five instants, and each sample follows the source by R_s times that
capacitance, about 100 ps apart at 100 ohm. Fix: the model carries the source
(rsrc_ohm a side, 60 fF a unit with its plate edge) and lags each sample by
the units on the input at its instant. The model bench reads the source and
the phase skews from the alias bench's deck, whose source is now the
parameter rsrc. With the model bench's tt figures the model reads 46.23 dB at
100 ohm and 47.64 dB at 1 ohm, against 45.82 and 47.31 dB from the
transistors (`alias`, tt, extracted core, no mismatch, at the bench's 100 ohm
and with `--at rsrc=1`). The two stand 0.40 and 0.33 dB apart, and the
transistors lose 1.49 dB from 1 to 100 ohm where the model loses 1.41 dB.

**The source term does not close the model's gap at ff_hot.** The same term
was already in the first attempt at the model alias match, folded into the
skews, and the model bench gives the same 42.93 dB with it now, against the
transistors' 45.97 dB, 3.04 dB apart (`model`, ff_hot, extracted core). At
1 ohm the model reads 43.88 dB, so the term takes 0.94 dB off the model at
ff_hot and moves it away from the transistors. Cause: the transistors'
branches do not sample where the bench's skews and the source put them. From
the per-slot phasors of the alias runs at tt, branches 2 to 5 sample 0, +34,
-28 and -64 ps from branch 1 at 1 ohm, where the skews alone give -20, 0, 0
and -20 ps. From 1 to 100 ohm they move by -7, +14, +123 and +12 ps, and the
model's source term moves them by 0, +18, +107 and +18 ps, so the term holds
and the rest is each branch's own sampling instant, which the model lacks. At
ff_hot the fitted instants at 100 ohm are -7, -23, +59 and -67 ps against the
model's -20, +18, +108 and -2 ps.
Not mended then: the term stays, since it is the circuit's and the tt points
bear it out. The instants are now measured from the model bench's own alias
run (last section before the sizing tables).

**The signoff mismatch samples draw the MIM units at one model's spread.**
The 30-sample alias record (`make mismatch`) read a sigma of 0.37 dB, but
signoff's decks include the kit's combined models, where a unit's error is
sw_mm_cmim / sqrt(wc lc) = 0.088 % for the 5.2 um unit, while the kit's other
ngspice model of cap_mim_m3_1 gives 2.8 % / sqrt(wc lc mf) = 0.54 % (review
D6). Cause: the record could only sample the model that signoff simulates.
Fix: the model draws each tap unit and each DAC1 unit on both sides by seed,
and `make model-mismatch` runs 2,500 draws under each sigma (seeds 1 to
2,500) with the tt figures at 100 ohm. At 0.088 % the rejection at 1.9625 MHz
reads a mean of 46.23 dB, a sigma of 0.32 dB and a 0.1 % point of 45.28 dB.
At 0.54 % it reads 46.30 dB, 2.06 dB and 41.57 dB, with no draw under 40 dB
and 27.6 % under the 45 dB stretch (model, tt figures). The alias rejection
row holds at the 0.1 % point under both models, and the stretch holds only
under the combined one.

**The model bench's settling run solved without KLU.** It took 154 to
189 s of CPU a corner (`model`, tt and ff_hot, extracted core), while the
alias and top benches solve the same core with KLU. Cause: the settle bench's
deck, whose circuit the model bench takes, sets no solver. Fix: the model
bench's settling deck adds `.options klu`. The same deck in plain ngspice, the
two side by side, took 152 s in place of 176 s at tt, and the bench's own runs
took 128 and 118 s at tt and ff_hot, with the same model figures (alias_db
46.226 and 42.934 dB) and time constants within 0.006 ns.

## Summing nodes' common mode and the tail's dynamic margin

**The tail margin held only at the operating point.** The row
`ota_tail_margin` read 83.3 mV at ss_cold from an operating point of the
`ota` bench, while in the settle run the OTA's tail came to 22.56 mV of its
Vdsat (least Vsd 115.58 mV against 93.03 mV, 3648 ns, slot 4; `settle`,
ss_cold, extracted). Cause: nothing holds the summing nodes' common mode
between resets but the plates' parasitics, so every common-mode step on v1
reaches them through Ci1 almost whole. Integrator 2's well-tied switch
opening in slot 1 lifts them by 63 mV within 5 ns, and in slot 4 the CMFB's
refresh connects together with branch 4's transfer and lifts them by 67 mV
over 25 ns (59.5 and 69.3 mV above VCMI at the peaks). A higher summing node
raises the pair's common source and takes the same voltage from the tail's
Vsd. Fix, two parts. The settle and top benches now read the tail's Vsd from
its net (`xota_xa_cs` in the extraction) and its Vdsat from a replica finger
at the tail's gate and drain voltages, and print the least difference over
the counted windows or periods, with the summing nodes' common mode against
VCMI. The rows `ota_tail_margin` and `ota_tail_margin_input_cm` read that
dynamic figure from `settle`. VCMI is lowered, since the kicks stayed
(attempts below).

**The slot-4 rise comes with the CMFB's connection, and it lasts.** A plain ngspice copy of the
settle deck with the CMFB's nodes saved (ss_cold, extracted, first attempt's
bias) shows the sequence. The precharge switches open at 3605 ns and
ctlnom dips by 11 mV and recovers. At 3613 ns the refresh capacitors connect
while branch 4's transfer starts. The control node falls by 72 mV within
4 ns, although the voltages stored on the refresh and main capacitors
differed by only 12 mV. The replica's ctlnom, which no switch joins to the
control node then, falls by 50 mV with it. The cause of the fall is not
found; the bias lines that the amplifier and its replica share are the
next place to look. The outputs' common mode then rises by 90 mV and
decays by about 0.5 mV/ns, which leaves the summing nodes 50 mV above VCMI
at the end of the run. The same rise is 11 mV at tt, where slot 1's kick
of 67 mV is the worst.

**Attempts on the dynamic margin** (`settle`, extracted core, each
attempt's figure at tt / ss_cold; limit 80 mV):

1. XMPD in `bias` from 3.6/3 um to 2.8/3 um, which lowers VCMI by 38 mV
   at tt and 77 mV at ss_cold, to 0.525 and 0.218 V (an operating point of
   the `ota` bench's amplifier circuit in plain ngspice with the kit's
   corner models). 83.35 / 74.24 mV: the margin at ss_cold grew by only
   52 mV, since the slot-4 peak grew from 69 to 91 mV. 110.09 mV at
   125 C and 74.45 mV with the input common mode 0.15 V low.
2. XMPD 2.6/3 um: VCMI 0.510 V at tt, 0.186 V at ss_cold (0.561 V at
   ff_hot). 97.45 / 99.61 / 363.24 mV at tt / ss_cold / ff_hot, 127.81 mV at
   125 C, 100.78 mV with the input common mode 0.15 V low. The summing nodes
   still end 51 mV above VCMI at ss_cold (2.1 mV at tt), and the slot-4 rise
   is 96 mV there. Settling reads 62.74 / 66.95 / 60.89 ns, 70.14 ns at
   125 C (from 63.37 / 67.95 / 61.01 and 70.14 ns). The bias cell's sizing
   table below is of the earlier 3.6 um device.

With the input common mode 0.15 V above and below VCM the second attempt
reads 98.90 and 100.78 mV (99.61 mV at VCM), and settling 67.45 and
66.95 ns (`settle`, ss_cold, extracted). The row `ota_tail_margin_input_cm`
takes the run at -0.15 V that `transfer_settling_input_cm` already makes,
since a run of its own at +0.15 V would add a sixth settle run to CI for
1.9 mV. The two signs' order has turned since the second cut, where -0.15 V
settled slower; moving both rows to +0.15 V together would hold the worse
sign of each in one run.

**The first whole-circuit run with the tail margin gave no figures.** The
`top` run of the second attempt at tt (extracted core) stopped after its
36 us transient with "no such vector tail_vsd", and its run at ss_cold was
ended by hand before it could do the same: the deck subtracted the tail's
drain from v(vdd), which its .save list did not hold. Fix: v(vdd) is saved; a 0.6 us piece of the deck
in plain ngspice then wrote all 13 columns.

**The settle bench's margin overstated the modulator's.** With the second
attempt, the whole circuit gave 71.04 mV at tt and 76.86 mV at ss_cold
(`top`, extracted core; least Vsd 191.35 and 170.48 mV), where `settle`
gave 97.45 and 99.61 mV. Cause: in the running modulator the summing nodes
settle 30 to 34 mV above VCMI after about 20 periods at tt (33.81 mV at the
last period, 40.23 mV at ss_cold), which the settle bench's five windows
after reset never reach (2.1 mV at its end at tt). On top of that, integrator
2's input switch opens about 229 ns into each period, between its early
switch (226 ns) and its transfer (234 ns), and lifts v1's common mode by
56 mV at tt. Ones density and power stayed at 0.7656 and 1.041 mW at tt,
0.7500 and 0.743 mW at ss_cold. Fix: the row `ota_tail_margin` reads
`top`, which CI runs at every corner anyway, and the third attempt removes
the switch's kick at its source.

3. Beside each of integrator 2's input switches, a PMOS of 24/0.15 um with
   its gate on s and its source, drain and well on v1, so that its gate
   falls as the switch's PMOS gate rises. In a plain ngspice copy of the
   settle deck run to 2.6 us (tt, first attempt's bias) v1's common mode
   rose only 14 mV at the switch's edge, the summing nodes' peak in slot 1
   fell from 66.6 mV to under 23 mV, and the least margin in slot 1 went
   from 83.3 to 121.6 mV (40 um: 12 mV and 123.0 mV; 14 um: 35 mV and
   113.3 mV). With the second attempt's bias, `settle` (extracted core)
   reads 128.34 / 100.78 mV at tt / ss_cold, 147.64 mV at 125 C and
   100.93 mV with the input common mode 0.15 V low; settling 62.79 / 67.00
   ns, 70.14 ns at 125 C and 66.95 ns. Slot 4's rise at ss_cold is
   unchanged (94.5 mV peak) and now binds there. The whole circuit at tt
   reads 96.32 mV (least Vsd 216.95 mV, `top`, extracted core), ones
   density 0.7656 and 1.042 mW; its summing nodes still end 33.73 mV above
   VCMI. `top` at ss_cold and ff_hot and `settle` at ff_hot were not run
   with this attempt.

## Common mode settled before the counted periods

**The summing nodes climbed after reset.** With reset held for six periods
(the clock generator's first change here), both output common modes were
settled by period 5, inside reset, at tt. After the release the summing
nodes climbed from 0.5 mV above VCMI at period 7 to 53.4 mV at period 72,
with a time constant of about seven periods, and the tail margin fell to
82.24 mV (`top`, tt, extracted core, commit 4e4003e). At ss_cold the margin
rose to 104.17 mV from 73.93 mV, but v1's common mode swung between 0.738
and 0.806 V with the bit pattern and the summing nodes reached 65.41 mV.
Cause, at tt: a common-mode charge enters the summing nodes once a period,
and only the plates' parasitics pull it back. Read slot by slot over periods
40 to 72, the summing nodes gain about 3.6 mV in slot 0 beyond what v1's
common mode carries onto them through Ci1, and lose it over the other
transfers. Slot 0 holds DAC1's transfer, and in the periods in which DAC1
subtracts (d = 0) the summing nodes stepped up by 2.5 to 3 mV. DAC1's left
plates float in common mode in transfer, so the charge that the 150 um
REFP precharge PMOS and the other precharge switches leave on them as they
open reaches the summing nodes. Fix: two 1 um NMOS hold DAC1's shorted
left plates at VCM in transfer. The references' midpoint is VCM, so only
the injected charge flows, and DAC1's 25 units pull the summing nodes'
common mode to VCMI each period. With the two devices added to the
extraction by hand, `top` at tt read 16.40 mV at the last period end and a
tail margin of 118.06 mV, with the common modes settled from period 9. The
inputs' branches keep their floating left plates, since their left plates
carry the input's common mode. The core gained a `vcm` port.

**At ss_cold v1's common mode followed its differential swing.** With DAC1
holding the summing nodes, `top` at ss_cold still read 57.64 mV at worst:
v1's common mode rose about 0.2 V for each volt of v1, so it moved 60 mV
with the bit pattern (the same run, by hand). Cause: the CMFB's connect
switches on the outputs sit in their dead band at 1.62 V and -40 C, and the
refresh of the high output, through the 1 um PMOS half alone, did not
settle, so how much the refresh corrected depended on v1. A copy of
`settle` at ss_cold showed `ap` 180 mV from `outp` 30 ns after the
connection. Attempts, each on the core's extraction with the switches
scaled by hand, then drawn:

1. All sixteen CMFB switches four times the minimum: the summing nodes'
   worst 33.05 mV (`top`, ss_cold), but slot 4 settled in 130.62 ns
   (`settle`, ss_cold), since the refresh now connected slowly across
   branch 4's transfer. Eight times: 14.85 mV, and 111.04 ns. Sixteen
   times: 74.04 ns; 32 times: 70.40 ns, slot 4 in 37.33 ns.
2. Sixteen times all of them left the output common mode 54 mV above
   VOCM at the end of reset and 75 mV after it (`ota`, ss_cold), since the
   connect switches' channel charge lands on the control node. Equal NMOS
   and PMOS of 16 um gave 233 mV, and 2.52 um NMOS with 16 um PMOS -3.4,
   -25.6 and -222 mV at ss_cold, tt and ff_hot.
3. Only the output side's connect switches wide, 6.72 um NMOS and 16 um
   PMOS, the others at the minimum: the output common mode ends 6.0, 3.1
   and -4.3 mV from VOCM (`ota`, schematic), the worst transfer settles in
   67.59 ns at ss_cold and 70.29 ns at ss, 1.62 V, 125 C (`settle`,
   extracted), and the CMFB's driver is the k = 2.46 copy for the larger
   gates. This is the design: `top` reads a tail margin of 124.82 /
   151.66 / 377.65 mV at tt / ss_cold / ff_hot and 150.55 and 151.09 mV at
   ss_cold with the input common mode 0.15 V below and above VCM, and the
   summing nodes 19.03 / 40.69 / 40.85 mV above VCMI at worst over the
   counted period ends (extracted core, commit 02529ed). At ss_cold v1's
   common mode still moves about 35 mV with the bit pattern, and at ff_hot
   the summing nodes settle 40 mV above VCMI. Both stay in the pending
   list (`sum-cm-30mv`, `cm-settled-p8`).

**The CMFB's capacitors were not scaled with k.** Twice the capacitors
settled slot 4 in 83.44 ns at ss, 1.62 V, 125 C and four times in 164.44
ns, with the tail margin at 78.93 and 75.31 mV (a copy of `settle`, ideal
capacitors added to the extraction): the refresh draws each capacitor's
charge from the outputs during branch 4's transfer, so a larger one makes
a larger kick. Cc stays one unit a side and Cs five.

**The control node's slot-4 fall is the refresh's own connection.** The
replica's `ctlnom` had about 15 fF and no decoupling and fell 47.58 mV with
`ctl` at slot 4 (a copy of `settle` at ss_cold saving ctl, ctlnom, `ib` and
the tail's drain). PMOS gate capacitors to VDD now decouple `ctlnom`
(0.98 pF) and `ib` (4.9 pF at k = 4), and the CMFB's capacitors sit over a
metal2 plate on VDD instead of over the tail. `ctlnom` then fell 4.64 mV and
`ib` rose 1.73 mV, where `ctl` still fell 62.01 mV: with the outputs at 1.03
and 0.44 V, `an` followed `outn` through the NMOS half within 2 ns while
`ap` stayed 180 mV from `outp`, which the wider switches above mend. On the
core without DAC1's VCM switches `top` at ss_cold read 91.26 mV of tail
margin against 73.93 mV. Moving `ib`'s track between the supplies cut its
coupling to `cm` from 5.62 to 0.07 fF but lowered the margin by 1.6 mV in
`top`, so it stays beside `cm`.

**The CMFB's benches carried the wrong common-mode load.** `loop` tied each
branch's units from the summing node to ground, about 2.4 pF a side behind
Ci1, where in transfer the branch's left plates are shorted p to n and
float in common mode (195 to 703 fF for the whole left-plate node,
extraction at tt). `ota` started up on 3.2 pF to ground, where the circuit
carries about 8 pF in reset and about 1 pF after it. The CMFB's loop was
also broken by a series source between two equal gate capacitances, so T
levelled off at -2 dB and read the margin 30 to 60 deg high. Fix: in
`loop`, each slot's branch goes to one floating node with its extracted
capacitance, the summing-node and output parasitics come from the
extraction, `int2_input` sits on v1, and the break at the gates is driven
from ground at the control node's level; in `ota`, the cell starts up
inside integrator 1's network from either rail, with the core's reset
switches and an averaged 0.49 MOhm a side for the branches' return to
VCMI. On the minimum switches that gave 82.51 / 68.26 / 83.83 deg and 4 /
6 / 4 periods at tt / ss_cold / ff_hot, against 104.54 / 88.93 / 106.51 deg
and 4 / 6 / 4 periods before. Rebuilding the old deck with the new break
alone gave 80.8 / 59.1 / 83.2 deg, so the break, not the load, made most of
the difference.

**The model held its unit, instants, DAC1 and integrator 2 ideal.** It stood
1.63 and 1.40 dB from the transistors at ss_cold and ff_hot (`model`,
extracted core, commit cb68152). Fix: each branch's instant comes from its
slot's phase in the bench's own alias run, the unit, plates, DAC1 and Ci1
from an AC run of the extracted capacitors at the corner, and integrator
2's gain from its own amplifier. The instants alone gave 0.44 / 1.94 / 0.37
dB at tt / ss_cold / ff_hot: the DC taps, read while v1 moved between 0.06
and 0.18 V, differed from the slots at the alias tone by up to 0.19 %.
Read from rest, with a state term in v1 fitted over two periods and each
tap read at v1 = 0, the match is 0.180 / 0.405 / 0.356 dB (`model`,
extracted core, before DAC1's VCM switches). Integrator 2's 10, 4 and 16
units stay ideal: they are one undrawn unit, whose ratio no corner moves.

**`top` spent its points on edges that change no figure.** With the master
clock's edges at 1 ns, as a pad gives them, `top` made 1,268 points a period
against 1,415 with 10 ps edges. A 5 ns largest step in place of 2 ns cut
that to 1,184 (tt, extracted, the same design run twice): the tail margin,
the summing nodes' common mode and the power moved by 0.02 mV, 0.02 mV and
0.0002 mW, and the ones density stayed. Per 5 ns of the period the points
sit at each transfer's start (about 150 in its first 15 ns), at the
comparator's decision (61) and at each master-clock edge (about 8); the
transfers' starts are the figures' own work.

**The phase skew moved with the reset counter.** With six reset periods
in place of four the stock flow placed ph_t1's flop farther from its port
buffer, and the skew of ph_t1 to ph_t5 at the slow corner rose from 10.4
to 57 ps against 20 ps (`flow`, CI run of commit 085f3fb): ph_t1's flop
output took 30 ps and its clock leaf 11 ps more than the others'. Cause:
nothing ties the five phase flops to their buffers, so the skew follows
global placement. A sweep of the floorplan gave 57 ps at 40 % utilization
and density 0.6 (the old values), 55.5 at 0.65, 36.1 at 0.55, 21.5 at 35 %,
31.1 at 30 %, 30.7 at 45 %, 23.1 at 30 % and 0.55, and 19.6 ps at 35 % and
0.55; output delays of 48.0 and 48.2 ns on the phases gave 44.6 and 40.4
ps. Fix: 35 % and 0.55, which meets the row by 0.4 ps. The margin is thin
and any change to the clock generator's logic can move it; the lasting fix
is to place the phase flops beside their buffers, which the stock flow
does not do by itself.

## Sizing

The tables give each amplifier's devices at their operating point at tt
(1.8 V, 27 C, IBIAS = 10 uA) on the schematic, with the reason for each size.
The current is each device's own, and a copied device (m = k) carries all its
copies. gm/ID and Vdsat are the kit model's.

The operating point is an `.op` of `bias` with both integrator OTAs, `ota_amp`
at k = 4 on ib1 and at k = 1 on ib2, each loaded by its `ota_cmfb`. The
inputs sit at VCMI, and the servos of the `ota` bench hold the differential
output at zero and the output common mode at VOCM. It reads VCMI = 0.563 V,
VOCM = 0.820 V and an output common mode of 0.819 V. The deck that prints
each device's figures is not in the repository. It ran through
`signoff sim --corner tt --schematic`, which supplies the kit's models (run
`sizing`, tt, schematic). Its tail margin of 92 mV and the input pair's gm
of 1.45 mS at k = 4 agree with the `ota` bench (91.3 mV and 1.45 mS, `ota`,
tt, schematic).

### Integrator 1's OTA, k = 4

| device | role | current | gm/ID (1/V) | Vdsat | W/L (um) | reason |
|---|---|---|---|---|---|---|
| XMPR | reference diode | 9.99 uA | 13.2 | 121 mV | 20/1 | low density keeps the ib pin high for the bias mirror |
| XMPT1-5 | tail | 38.1 uA each | 13.1 | 121 mV | 20/1, m = 4 | the reference's unit, small Vdsat for tail margin |
| XM1, XM2 | input pair | 95.2 uA each | 15.3 | 95 mV | 48/0.5, m = 4 | near weak inversion for gm, 24 um2 for 1/f noise |
| XMN31-34, XMN41-44 | folding sinks | 42.7 uA each | 14.1 | 127 mV | 10/2, m = 4 | the replica's finger, long for output resistance |
| XMN5, XMN6 | NMOS cascodes | 75.6 uA | 17.7 | 96 mV | 20/1, m = 4 | 1 um for gain |
| XMP7, XMP8 | PMOS cascodes | 75.6 uA | 13.5 | 121 mV | 40/1, m = 4 | 1 um for gain |
| XMP9A1-4, XMP9B1-4 | fixed top sources | 6.54 uA each | 10.9 | 145 mV | 2.5/1, m = 4 | the replica's finger |
| XMP11A1-4, XMP11B1-4 | controlled top sources | 12.4 uA each | 9.6 | 162 mV | 2/0.5, m = 4 | most of the current on a small gate, for CMFB loop gain |
| XMRS | replica sink | 10.7 uA | 14.1 | 127 mV | 10/2 | one sink finger |
| XMRC | replica NMOS cascode | 4.69 uA | 17.3 | 93 mV | 5/1 | the cascodes' density |
| XMRI | replica input current | 5.98 uA | 12.8 | 122 mV | 12.5/1 | a quarter of one input device's current |
| XMRJ | its cascode | 5.98 uA | 14.4 | 108 mV | 16.6/1 | holds XMRI's Vsd near the tail's |
| XMRT, XMRK | replica top sources | 1.64, 3.05 uA | 11.0, 9.8 | 145, 160 mV | 2.5/1, 2/0.5 | one finger of each top source |
| XMRP | replica PMOS cascode | 4.69 uA | 13.5 | 120 mV | 10/1 | the cascodes' density |
| XMPB1, XMNB | sink bias | 5.18 uA | 13.1, 14.3 | 123, 126 mV | 10/1, 5/2 | the sinks' density |
| XMPB2, XMNC1 | NMOS cascode bias | 5.12 uA | 13.1, 18.4 | 123, 89 mV | 10/1, 6.6/1 | a third of the cascodes' W/L |
| XMNC2 | its triode device | 5.12 uA | 3.3 | 398 mV | 1/4 | holds the folding nodes at 0.31 V |
| XMNB3, XMPC1 | PMOS cascode bias | 5.11 uA | 14.4, 14.2 | 126, 111 mV | 5/2, 13.3/1 | a third of the cascodes' W/L |
| XMPC2 | its triode device | 5.11 uA | 4.3 | 297 mV | 2/1 | sets the top sources' Vsd |

The top sources sit at Vsd = 146 mV, at the edge of saturation for the fixed
part and in triode for the controlled part. The gain still reads 69.9 dB
(`ota`, tt, schematic), but more Vsd there is the first place to look if the
gain runs short.

### Integrator 2's OTA, k = 1

The replica and the bias devices do not scale with k and carry the currents
of integrator 1's table.

| device | role | current | gm/ID (1/V) | Vdsat | W/L (um) | reason |
|---|---|---|---|---|---|---|
| XMPR | reference diode | 9.99 uA | 13.2 | 121 mV | 20/1 | as integrator 1 |
| XMPT1-5 | tail | 9.52 uA each | 13.1 | 121 mV | 20/1 | as integrator 1 |
| XM1, XM2 | input pair | 23.8 uA each | 15.3 | 95 mV | 48/0.5 | as integrator 1, gate capacitance about 0.11 pF |
| XMN31-34, XMN41-44 | folding sinks | 10.7 uA each | 14.1 | 127 mV | 10/2 | as integrator 1 |
| XMN5, XMN6 | NMOS cascodes | 18.9 uA | 17.7 | 96 mV | 20/1 | as integrator 1 |
| XMP7, XMP8 | PMOS cascodes | 18.9 uA | 13.5 | 121 mV | 40/1 | as integrator 1 |
| XMP9A1-4, XMP9B1-4 | fixed top sources | 1.63 uA each | 10.9 | 145 mV | 2.5/1 | as integrator 1 |
| XMP11A1-4, XMP11B1-4 | controlled top sources | 3.09 uA each | 9.6 | 162 mV | 2/0.5 | as integrator 1 |

Integrator 1 takes four copies of the signal path because its capacitors
doubled after two copies had met the hot settling case. Every current
scales with k at unchanged densities and headroom, so the columns of gm/ID
and Vdsat are the same for both integrators.

The CMFB's refresh capacitors are five units against one main unit a side,
so the stored error falls to about 0.17 of itself each refresh. A ratio of
2.5 took 5 periods from a rail start at tt. Its switches are 0.42/0.15 um
NMOS and 1/0.15 um PMOS, except integrator 1's two output-side connect
switches, 6.72 and 16 um: at 1.62 V and -40 C the outputs sit in the
switches' dead band, and only wide ones connect the high output's refresh
early in branch 4's transfer.

### Comparator's StrongARM latch

The StrongARM has no static operating point, so the table reads a transient
with both inputs at VOCM and a 0.2 ns clk edge. That run follows the balanced
trajectory, on which both sides stay equal. The pair is read in integration,
when dip has fallen to 1.5 V (0.13 ns after clk crosses mid-rail), and the
cross-coupled devices in regeneration, when the outputs' common mode falls
through 0.9 V (0.49 ns after). Run: `sizing_cmp`, tt, schematic.

| device | role | current | gm/ID (1/V) | Vdsat | W/L (um) | reason |
|---|---|---|---|---|---|---|
| XMT | tail switch | 97.9 uA | 0.6 | 351 mV | 4/0.15 | minimum L for a fast turn-on, narrow for little leakage (1.2 uA at ff_hot), in triode at Vds = 16 mV |
| XM1, XM2 | input pair, integration | 48.6 uA each | 9.8 | 164 mV | 6/0.6 | 3.6 um2 for 3.0 mV offset sigma, more would add kickback |
| XM3, XM4 | cross-coupled NMOS, regeneration | 23.8 uA each | 13.1 | 84 mV | 2/0.15 | a third of the pair's width, light load on the outputs |
| XM5, XM6 | cross-coupled PMOS, regeneration | 20.6 uA each | 7.3 | 231 mV | 2/0.15 | matched to the NMOS, trip point near mid-rail |
| XP1-4 | precharge switches | off | | | 1/0.15 | 350 ns to reset, small load on the outputs and clk |

The pair is NMOS because its sources sit on the tail switch. From VOCM it
sees Vgs = 0.75 to 0.85 V, while a PMOS pair would see 0.77 V less the
tail's drop at 1.62 V. At ss, -40 C a 4/0.3 um PMOS carries 0.003 uA there
against the NMOS's 8.3 uA.

### Comparator's SR latch

The SR latch and its inverters are static CMOS and carry no current at rest,
so they have no gm/ID to give.

| devices | role | W/L (um), NMOS and PMOS | reason |
|---|---|---|---|
| XIA1-2, XIB1-2 | first input inverters | 1/0.15, 1/0.15 | the same load on both StrongARM outputs |
| XIA3-4, XIB3-4 | second input inverters | 1/0.15, 2/0.15 | drive the NAND inputs |
| XNA1-4, XNB1-4 | NAND SR latch | 1/0.15 (two in series), 1/0.15 | drives only the buffers and the other NAND |
| XBD1-2, XBB1-2 | output buffers | 1/0.15, 2/0.15 | about 50 fF of DAC logic in well under 1 ns at ss_cold, equal load on q and qb |

### Bias cell

| device | role | current | gm/ID (1/V) | Vdsat | W/L (um) | reason |
|---|---|---|---|---|---|---|
| XMN0 | IBIAS diode | 10.0 uA | 10.9 | 165 mV | 10/4 | long, since the mirrors work at a lower Vds than the diode |
| XMN1, XMN2 | mirrors to ib1 and ib2 | 9.99 uA | 10.9 | 165 mV | 10/4 | as XMN0, 0.69 V of Vds at tt |
| XMNR | replica sink | 9.94 uA | 10.9 | 165 mV | 10/4 | as XMN0 |
| XMPR | VCMI replica | 11.6 uA | 14.7 | 103 mV | 19.2/0.5 | the input pair's density, body on its source |
| XMPD | replica's drop | 11.6 uA | 1.4 | 662 mV | 3.6/3 | triode, a 199 mV drop that leaves the tail its margin |
| XMNS | upper clamp | 1.67 uA | 22.5 | 48 mV | 10/0.5 | holds VCMI's replica below about 0.6 V |
| XMN3 | buffer's current | 9.99 uA | 10.9 | 165 mV | 10/4 | as XMN0 |
| XBPD, XBT1, XBT2 | buffer's diode and tail | 9.99, 9.52 uA each | 13.2, 13.1 | 121 mV | 20/1 | the OTA's tail unit, the OTA's headroom |
| XB1, XB2 | buffer's pair | 9.56, 9.48 uA | 15.2, 15.3 | 96 mV | 19.2/0.5 | as XMPR, so VCMI copies the replica |
| XBN1, XBN2 | buffer's load mirror | 9.56, 9.48 uA | 14.7, 14.8 | 120 mV | 10/2 | the folding sinks' finger |
| XMV1, XMV2 | VOCM divider | 1.02 uA | 6.9 | 254, 245 mV | 1/8 | two diodes across VDD at about 1 uA |
