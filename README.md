# digsieve

Digsieve is a second-order, fully differential, single-bit switched-capacitor
delta-sigma modulator for SKY130 (fs = 2 MHz, OSR 24, 41.7 kHz band, 1.62 to
1.98 V, -40 to 125 C). Its input sampling capacitor is split into five
time-interleaved branches of 13:16:31:16:13 unit capacitors, branches 2 and 4
cross-coupled, sampled T/5 apart, so the signal transfer function carries the
five-tap FIR 0.52, -0.64, 1.24, -0.64, 0.52 and notches the alias band around
fs: 47.4 dB at 1.9625 MHz with ideal taps. It goes into an automotive sensor
interface in place of most of the external anti-aliasing filter. Circuits are
hand-written SPICE on the kit's nfet_01v8, pfet_01v8 and cap_mim_m3_1; the
ten-phase clock generator is SystemVerilog, run in ngspice through d_cosim
and Verilator.

The first integrator, `int1_core`, is drawn in Magic with DAC1 and Ci1 built
from the taps' own 5.2 um unit, so the input's and DAC1's coefficients match
on the extraction. It is signed off on its extraction (DRC, LVS and
settling), and the modulator's benches simulate that extraction, with each
transistor's fingers merged into one instance. Reset lasts six periods, in
which the common-mode feedback settles on the circuit's own load. DAC1's
shorted left plates sit at VCM while it transfers, which holds the summing
nodes' common mode near VCMI, and the CMFB's output-side connect switches
are wide enough to refresh the outputs at 1.62 V and -40 C. A real-number
SystemVerilog model measures its taps, sampling instants, capacitors and
both amplifiers' gain from block simulations at each corner. The clock
generator has its own self-checking testbench around that model, a reset
test, and a run through the stock OpenROAD flow on sky130_fd_sc_hd. The
datasheet is `doc/datasheet.md`.

## Block diagram

```
 clk (20 MHz), rst_n --> clkgen (SystemVerilog via d_cosim) --> ph_t1..ph_t5 ph_d1 ph_i2 ph_cmp ph_cm ph_fs ph_rst
                                                                  |  nonov drivers: one per branch, DAC1,
                                                                  v  integrator 2 and the CMFB
            +--------------------------- int1_core (drawn) ----------------------------+      int2
 inp, inn   |  five branches 13 -16 31 -16 13 Cu --+                                  |
 --100 ohm--+->  (sampled T/5 apart)               v                                  |
            |                          sum1 --> [OTA k=4 | Ci1 125 Cu] ---------------+-v1--> [Cs2 10 Cu | OTA k=1 | Ci2 16 Cu] --v2--+
            |                            ^                                            |                  ^                          |
            |  DAC1 25 Cu ---------------+   (same array; left plates at VCM)         |   DAC2 4 Cu -----+                          v
            +--^---------------------------------------------------------------------+   (refp, refn)           comparator (StrongARM,
               | refp, refn, d                                                              ^                SR latch) at ph_cmp
               +------------------------------------------- d ----------------------------+--------------------+--> dout, fs
 ibias --> bias --> OTA currents, VCMI (summing-node CM, through its buffer), VOCM (output CM)
```

Loop (architecture section 2): v1 += 0.2 (u - d), v2 += 0.625 v1 - 0.25 d,
d = sign(v2); NTF (1 - z^-1)^2.


## Results

Every figure below comes from the CI run of commit 54f5d4c (`signoff run` of
both configurations on a clean clone, 8 idle cores). Each cell gives tt /
ss_cold / ff_hot: tt is 1.8 V, 27 C, 10 uA; ss_cold 1.62 V, -40 C, 8 uA,
caps high; ff_hot 1.98 V, 125 C, 12 uA, caps low. "Extracted core" means
the drawn first integrator (the taps, DAC1 and Ci1 in one array, and its
amplifier) in its capacitance-only extraction, with each transistor's
fingers merged (`make merged`), and the other blocks' schematics. Limits
are the specification's, and the project's own rows and goals are named.
`doc/datasheet.md` gives the same figures with their minimum, typical and
maximum, one table for each netlist source.

| row (bench) | limit | tt / ss_cold / ff_hot | netlist | status |
|---|---|---|---|---|
| ones density, 0.4 V diff DC, periods 9-72 (`top`) | 0.72..0.78 | 0.750 / 0.766 / 0.766 (48 / 49 / 49 of 64) | extracted core | met |
| total power, periods 9-72 (`top`) | <= 1.5 mW at tt | 1.049 | extracted core | met |
| OTA tail's least dynamic margin over the counted periods (`top`) | >= 80 mV | 124.82 / 151.66 / 377.65 | extracted core | met |
| the same at ss_cold, input common mode VCM - 0.15 V, the worse sign (`top`, project row) | >= 80 mV | 150.55 (151.09 at +0.15 V, `signoff sim` of commit 02529ed) | extracted core | met |
| summing nodes above VCMI, worst counted period end (`top`, goal) | <= 30 mV | 19.03 / 40.69 / 40.85 | extracted core | missed at ss_cold and ff_hot (pending) |
| first period from which the common modes stay within 10 mV of their last value (`top`, goal) | <= 8 at ss_cold | 9 / 72 / 11 | extracted core | missed (pending) |
| alias rejection at 1.9625 MHz, worst of 3 fixed-seed mismatch samples, 100 ohm a side (`alias`) | >= 40 dB | 45.52 / 45.14 / 45.71 | extracted core | met |
| the same, stretch | >= 45 dB | 45.52 / 45.14 / 45.71 | extracted core | met |
| full scale: the differential input whose charge equals DAC1's (`fullscale`, project row) | 0.8 V +- 0.5 % | 0.7994 / 0.7969 / 0.7998 V | extracted core | met |
| charge transfer to 0.1 %, worst slot (`settle`) | <= 80 ns | 63.57 / 67.59 / 61.90 | extracted core | met |
| the same at ss, 1.62 V, 8 uA, 125 C (`settle`, project row) | <= 80 ns | 70.29 | extracted core | met |
| the same at ss_cold, input common mode VCM + 0.15 V (`settle`, project row) | <= 80 ns | 67.70 | extracted core | met |
| the drawn core alone, its extraction as drawn (`settle`, `signoff/int1_core.toml`) | <= 80 ns | 63.57 / 67.59 / 61.90 | extracted as drawn | met |
| OTA DC gain at VOCM (`ota`) | >= 60 dB | 70.16 / 69.49 / 70.75 | schematic | met |
| phase margin, integration loop, worst slot (`loop`) | >= 55 deg | 85.1 / 84.3 / 84.7 | schematic | met |
| phase margin, integrator 2 (`loop`) | >= 55 deg | 87.8 / 87.1 / 87.6 | schematic | met |
| phase margin, CMFB, on the circuit's common-mode load (`loop`) | >= 45 deg | 85.3 / 84.1 / 84.1 | schematic | met |
| phase margin, VCMI buffer, worse of bare and with the switched plates (`loop`, project row) | >= 45 deg | 87.5 / 88.4 / 87.1 | schematic | met |
| CMFB start-up from either rail inside integrator 1's network (`ota`) | <= 8 periods | 4 / 6 / 4 | schematic | met |
| SNDR, -6 dBFS at 10.1 kHz plus -20 dBFS at 1.9625 MHz, 2^16 periods (`model`) | >= 46 dB | 49.63 / 48.23 / 49.08 | model, every parameter measured at its corner | met |
| model's alias rejection against its transistor run (`model`) | <= 3 dB | 0.19 / 0.40 / 0.19 | model and extracted core | met |
| in-band noise, stretch (`noise`, estimate from .noise) | <= 100 uV | 90.8 / 71.8 / 88.0 | schematic | met |
| switch Ron*C, worst (`switch`, project row) | <= 25 ns | 0.18 / 12.9 / 0.122 | schematic | met |
| switch off, decades over its on resistance, worst (`switch`, project row) | >= 3 | 5.99 / 4.48 / 4.88 | schematic | met |
| nonov gaps, smallest / largest copy (`nonov`, project rows) | >= 2 ns | 3.71 / 4.50 / 3.47 (both copies) | schematic | met |
| comparator errors and decision time (`comparator`, project rows) | 0, <= 20 ns | 0 and 1.20 / 2.25 / 0.91 ns | schematic | met |
| kickback left on integrator 2 (`kick`, project row) | <= 100 uV | 1.73 / 2.14 / 1.82 | schematic | met |
| clock generator phases through d_cosim (`cosim_check`, project row) | <= 1 ns | 1.6e-12 | logic | met |
| clock generator's testbench around the model, failed checks (`clkgen_tb`, Icarus and Verilator) | 0 | 0 | logic | met |
| reset test, unknown outputs (`clkgen_reset`, Icarus) | 0 | 0 | logic | met |
| flow: routing and DRC violations (`flow`, sky130hd, slow and fast) | 0 | 0 | layout of the clock generator | met |
| flow: worst setup / hold slack, 5 % derate (`flow`) | >= 0 ns | 46.06 / 0.111 | layout of the clock generator | met |
| flow: phase skew of ph_t1..ph_t5, each loaded by one nonov first gate (`flow`, project row) | <= 20 ps | 19.6 (slow; 57 at the old floorplan, design notes) | layout of the clock generator | met |

The `loop` bench reads each loop with a voltage injected alone at its break
(for the integrators, between the summing node and the amplifier's gate),
which overstates the margin, so its phase margins are upper bounds.

The misses stand in `signoff/pending` with their reasons and three recorded
attempts (design notes): at ss_cold v1's common mode still moves about 35 mV
with the bit pattern, and at ff_hot the summing nodes settle 40 mV above
VCMI. The planted faults (the OTA's cascode length, the two switches' PMOS
gates, a clock generator slot, and the drawn core's extra unit) are each
caught.

Other figures: integrator 1's OTA draws 378 / 299 / 454 uA (k = 4) and the
bias mirrors deliver 0.999 / 0.982 / 1.010 of IBIAS (`ota`, schematic, an
earlier round). VCMI is 0.510 / 0.186 / 0.561 V since the replica's drop was
raised for the tail's dynamic margin (an operating point of the bias cell in
plain ngspice, schematic).

Mismatch record, of earlier designs and not remade here (`make mismatch`,
tt, outside CI, on the extracted core before DAC1 was drawn in, commit
1aee777): alias rejection over 30
fixed-seed samples has a mean of 45.78 dB, a sigma of 0.37 dB and a worst of
45.11 dB. The comparator's offset sigma is 3.88 mV over 20 seeds
(`cmp_offset`, schematic). The model draws the tap units under both of the
kit's MIM models, 2,500 fixed-seed draws each (`make model-mismatch`, model
with the tt block figures of the CI run of commit 54f5d4c). Under the
combined model, which signoff simulates (0.088 % a unit), the rejection has
a mean of 46.14 dB, a sigma of 0.32 dB and a 0.1 % point of 45.20 dB. Under
the kit's other model (0.54 % a unit) the mean is 46.21 dB, the sigma 2.04
dB and the 0.1 % point 41.53 dB, with 29 % of draws under 45 dB and none
under 40 dB.

The rows hold at a source of 100 ohm a side. At 1 ohm a side the alias bench
reads 47.45 dB against 45.94 dB at 100 ohm, and the model 47.62 and 46.13 dB
(tt, no mismatch, extracted, commit 085f3fb: `make alias-1ohm`, `signoff
sim --samples 0` and the model bench, outside CI). The datasheet gives the
model's curve between the two.

The rows of that round also held at the four corner crossings (`doc/crossings.md`, run
on the second cut's schematic with the core's estimated wiring, before the
extraction went into the benches), where one plan figure is missed: the
OTA's gain at +-0.235 V a side falls to 52.9 dB at ff, 1.62 V, 125 C.

The drawn core is described in `doc/int1_core_layout.md`. Its worst branch
couples 0.096 fF from its summing side to other branches' input side,
against 0.5 fF (`make coupling`, before the amplifier's decoupling was
drawn), and each summing node carries 629 to 630 fF of wiring.

## Set-up and use

Two commands, from the project's root, on a machine with the tools below:

    make top     # the main job: the whole modulator as transistors at the typical corner
    make test    # the tests: builds everything, runs the measurement tests and `signoff run` on each configuration, prints signoff/pending

`make test` is what CI (`.ci/run`) calls. `make sim BENCH=settle
CORNER=ss_cold` runs one bench at one corner. `make layout` draws the core,
`make coupling` prints its summing-side coupling, `make merged` (part of
`make`) writes its extraction with each transistor's fingers as one instance
(build/merged/int1_core.spice, which the modulator's benches simulate),
`make wired` writes the core's schematic with its estimated wiring (the
netlist that the benches ran before the core was drawn), `make picture` renders
`doc/int1_core_layout.png`. Two records run outside CI: `make crossings`
writes `doc/crossings.md`, and `make mismatch` runs the alias bench on 30
and the comparator on 20 fixed-seed mismatch samples. `make logic` runs the clock generator's
testbench in Icarus and Verilator and its reset test, and `make flow` takes
it through the stock OpenROAD flow (build/flow). `make model-records` runs
the model alone across the alias band, over input level, for a long
spectrum, against source resistance and over unit draws under both MIM
models, and writes `doc/model-records.md` and its plots. `make alias-1ohm`
runs the alias bench at tt with 1 ohm a side, the low transistor point of the
source curve. After a
`signoff run`, `make datasheet-tables RUN="..."` prints the datasheet's
results tables, and `make plots` draws its settling and mismatch plots.

**signoff** is a tool this project needs: the machine's tested sign-off
command (`signoff help`). It simulates the benches at the corners of the
locked limits (`signoff/digsieve.limits.toml` and
`signoff/int1_core.limits.toml`, exact copies of the specification's lock),
checks the drawn core's DRC and LVS, and judges each figure. Its last line is
the verdict; only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means all that
failed is on `signoff/pending`, the project's one list of what is not met or
not built. The second build's locked limits,
`signoff/int1_core_fine.limits.toml`, are copied too; its configuration is
not built yet.

Other tools used where they lie: ngspice 45 (with XSPICE d_cosim and its
vlnggen script), Verilator, Icarus Verilog, Yosys and OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen, KLayout, g++, make,
python3 (standard library only, and matplotlib for `make plots`, which
installs it), the sky130A kit under `$PDK_ROOT` with sky130_fd_sc_hd.

## Layout of the repository

| path | what |
|---|---|
| `cells/` | one block a file: `tgate`, `tgwell` (TG with its PMOS well on one terminal), `nonov`, `bias`, `ota`, `int1_core` (written by `scripts/gen_int1_core.py`), `dac`, `int2`, `comparator`, `clkgen_cosim`, `digsieve` (top) |
| `rtl/` | `clkgen.sv` (the clock generator: ten phases and DAC1's own copy of ph_t1), `clkgen_cosim.sv` (its d_cosim wrapper) |
| `model/` | `digsieve.sv` (the real-number model), `model_tb.sv` (its testbench), `model.mk` (the model's records) |
| `tb/` | the clock generator's self-checking testbench around the model, its reset test, and `run_logic.py`, which runs them in Icarus and Verilator |
| `flow/` | the clock generator through the stock OpenROAD flow on sky130hd: configuration, constraints, pin order, the phase report and its parser |
| `benches/` | plain ngspice decks, one a bench, the post scripts that measure their output, and the switch bench's command |
| `scripts/` | `gen_int1_core.py`, `int1_core.tcl` and `ota_layout.tcl` (the drawn core), `merge_fingers.py` (its extraction with merged fingers), `coupling.py`, `layout_picture.py`, the crossings and mismatch summaries |
| `signoff/` | `digsieve.toml` (the modulator: cells, the drawn core's layout, benches, the project's own rows, faults), `int1_core.toml` (the drawn core: DRC, LVS, extraction, settling, its layout fault), the three locked limits files (the second build's has no configuration yet), `pending` |
| `tests/` | `run.py` and the tests of every measurement the project writes; `cases/` their inputs; `faults/` the planted faults (patches that signoff applies to a copy) |
| `doc/` | `datasheet.md` (pins, conditions, results by netlist source, plots), `design-notes.md` (each design failure: what, cause, fix), `design_review.rst` (review findings and their runs), `int1_core_layout.md` (the drawn core), `crossings.md` |

## CI time

`.ci/run` on a clean clone of commit fc23853, on this machine's 8 cores
(Xeon at 2.0 GHz) with nothing else running (`/usr/bin/time` of `.ci/run`),
took 1 h 32 min 2 s of wall time and 28,114 s of CPU; the clone of commit
6c4a0fa, the same circuits and benches, took 1 h 34 min 41 s and 27,955 s.
On the earlier machine the clone of commit 54f5d4c, again the same circuits
and benches, took 33 min 50 s and 9,955 s: each run folder here takes about
three times as long. The specification aims at 30 minutes, which CI misses
by an hour here (`ci-cpu-time` in `signoff/pending`); CI's own limit of
120 minutes is met by 28 minutes.

Each bench's cost in the run of commit fc23853, as the wall time of its run
folders (single-threaded runs, eight side by side, so a little above their
CPU time alone), and the model bench's own CPU figures:

| bench | runs | time a run | sum |
|---|---|---|---|
| `alias`, 3 samples at each of 3 corners, two 34.6 us transients each | 9 | 1,287 to 1,670 s | 13,508 s |
| `top`, the whole modulator, 72 periods, three corners and the input common mode at ss_cold | 4 | 2,187 to 2,727 s | 9,830 s |
| `model`: OTA, capacitors, settling, taps, its transistor alias run (559 to 573 s), the Verilator build and the model runs | 3 | 880 to 912 s of CPU | 2,690 s |
| `settle` of `signoff/int1_core.toml`, the core as drawn | 3 | 440 to 468 s | 1,356 s |
| `settle`, three corners and two project rows | 5 | 139 to 163 s | 752 s |
| `fullscale`, `kick`, `ota` | 9 | 78 to 105 s | 807 s |
| `flow` (stock OpenROAD flow) | 1 | 160 s | 160 s |
| `nonov`, `loop`, `noise`, `comparator`, `switch`, `cosim_check`, `clkgen_tb`, `clkgen_reset` | 20 | 0 to 30 s | 223 s |

The folder times add up to 29,326 s, a little above the measured 28,114 s of
CPU, which also holds the build, the tests and the planted faults' runs,
since eight runs share the machine's memory and caches. Nine `alias` runs
and four `top` runs are four fifths of it.

`top` runs four times: at the three corners and at ss_cold with the input
common mode 0.15 V below VCM. It makes 1,161 to 1,251 time points a period
with the master clock's 1 ns edges and a 5 ns largest step, against 1,415
before. The second build's whole sign-off will run outside CI.
