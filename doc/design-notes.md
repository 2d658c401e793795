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
