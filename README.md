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

Every figure below comes from the CI run of commit 02e2195 (`signoff run` of
both configurations), and again, digit for digit, from the CI runs of commit
8fb1fe3 held to two cores and of commit 4b2ac4d on all eight (71 min 10 s,
27,250 s of CPU). The commit since changes this page only.
Each cell gives tt / ss_cold / ff_hot: tt is 1.8 V, 27 C, 10 uA; ss_cold
1.62 V, -40 C, 8 uA, caps high; ff_hot 1.98 V, 125 C, 12 uA, caps low.
"Extracted core" means the drawn first integrator (the taps, DAC1 and Ci1 in
one array) in its capacitance-only extraction, with each transistor's
fingers merged (`make merged`), and the other blocks' schematics. Limits are
the specification's, and the project's own rows are named. `doc/datasheet.md`
gives the same figures with their minimum, typical and maximum, one table for
each netlist source.

| row (bench) | limit | tt / ss_cold / ff_hot | netlist | status |
|---|---|---|---|---|
| alias rejection at 1.9625 MHz, worst of 3 fixed-seed mismatch samples, 100 ohm a side (`alias`) | >= 40 dB | 45.23 / 44.99 / 45.56 | extracted core | met |
| the same, stretch | >= 45 dB | 45.23 / 44.99 / 45.56 | extracted core | missed once at ss_cold (`alias-stretch` pending) |
| full scale: the differential input whose charge equals DAC1's (`fullscale`, project row) | 0.8 V +- 0.5 % | 0.7995 / 0.7962 / 0.7999 V | extracted core | met |
| charge transfer to 0.1 %, worst slot (`settle`) | <= 80 ns | 64.70 / 68.25 / 62.63 | extracted core | met |
| the same at ss, 1.62 V, 8 uA, 125 C (`settle`, project row) | <= 80 ns | 72.68 | extracted core | met |
| the same at ss_cold, input common mode VCM + 0.15 V (`settle`, project row, C6) | <= 80 ns | 68.97 | extracted core | met |
| the drawn core alone, its extraction as drawn (`settle`, `signoff/int1_core.toml`) | <= 80 ns | 64.74 / 68.97 / 62.63 | extracted as drawn | met |
| OTA tail's least dynamic margin over the counted periods (`top`, project row) | >= 80 mV | 82.25 / 73.93 / 318.99 | extracted core | missed at ss_cold (pending) |
| the same at ss_cold, input CM VCM + 0.15 V (`settle`, project row) | >= 80 mV | 101.26 | extracted core | met |
| OTA DC gain at VOCM (`ota`) | >= 60 dB | 70.16 / 69.49 / 70.75 | schematic | met |
| phase margin, integration loop, worst slot (`loop`) | >= 55 deg | 83.5 / 82.7 / 82.8 | schematic | met |
| phase margin, integrator 2 (`loop`) | >= 55 deg | 87.8 / 87.1 / 87.6 | schematic | met |
| phase margin, CMFB (`loop`) | >= 45 deg | 104.5 / 88.9 / 106.5 | schematic | met |
| phase margin, VCMI buffer, worse of bare and with the switched plates (`loop`, project row) | >= 45 deg | 87.5 / 88.4 / 87.1 | schematic | met |
| CMFB start-up from a rail (`ota`) | <= 8 periods | 4 / 6 / 4 | schematic | met |
| SNDR, -6 dBFS at 10.1 kHz plus -20 dBFS at 1.9625 MHz, 2^16 periods (`model`) | >= 46 dB | 47.73 / 48.09 / 48.31 | model, block figures from the extracted core | met |
| model's alias rejection against its transistor run (`model`) | <= 3 dB | 0.20 / 1.63 / 1.40 | model and extracted core | met |
| ones density, 0.4 V diff DC, periods 9-72 (`top`) | 0.72..0.78 | 0.750 / 0.766 / 0.750 (48 / 49 / 48 of 64) | extracted core | met |
| total power, periods 9-72 (`top`) | <= 1.5 mW at tt | 1.046 | extracted core | met |
| in-band noise, stretch (`noise`, estimate from .noise) | <= 100 uV | 90.9 / 71.8 / 88.1 | schematic | met |
| switch Ron*C, worst (`switch`, project row) | <= 25 ns | 0.18 / 12.9 / 0.122 | schematic | met |
| switch off, decades over its on resistance, worst (`switch`, project row, C4) | >= 3 | 5.99 / 4.48 / 4.88 | schematic | met |
| nonov gaps, smallest / largest copy (`nonov`, project rows) | >= 2 ns | 3.71 / 4.50 / 3.47 (both copies) | schematic | met |
| comparator errors and decision time (`comparator`, project rows) | 0, <= 20 ns | 0 and 1.20 / 2.25 / 0.91 ns | schematic | met |
| kickback left on integrator 2 (`kick`, project row) | <= 100 uV | 1.79 / 2.18 / 1.78 | schematic | met |
| clock generator phases through d_cosim (`cosim_check`, project row) | <= 1 ns | 1e-12 | logic | met |
| clock generator's testbench around the model, failed checks (`clkgen_tb`, Icarus and Verilator) | 0 | 0 | logic | met |
| reset test, unknown outputs (`clkgen_reset`, Icarus) | 0 | 0 | logic | met |
| flow: routing and DRC violations (`flow`, sky130hd, slow and fast) | 0 | 0 | layout of the clock generator | met |
| flow: worst setup / hold slack, 5 % derate (`flow`) | >= 0 ns | 46.18 / 0.110 | layout of the clock generator | met |
| flow: phase skew of ph_t1..ph_t5, each loaded by one nonov first gate (`flow`, project row) | <= 20 ps | 10.4 (slow) | layout of the clock generator | met |

The misses stand in `signoff/pending` with their reasons: the tail margin
at ss_cold with its three recorded attempts (design notes), and the stretch
alias row's one sample under 45 dB. The planted faults (the OTA's cascode
length, the two switches' PMOS gates, a clock generator slot, and the drawn
core's extra unit) are each caught.

Other figures: integrator 1's OTA draws 378 / 299 / 454 uA (k = 4) and the
bias mirrors deliver 0.999 / 0.982 / 1.010 of IBIAS (`ota`, schematic, an
earlier round). VCMI is 0.510 / 0.186 / 0.561 V since the replica's drop was
raised for the tail's dynamic margin (an operating point of the bias cell in
plain ngspice, schematic).

Mismatch record (`make mismatch`, tt, outside CI, on the extracted core
before DAC1 was drawn in, commit 1aee777): alias rejection over 30
fixed-seed samples has a mean of 45.78 dB, a sigma of 0.37 dB and a worst of
45.11 dB. The comparator's offset sigma is 3.88 mV over 20 seeds
(`cmp_offset`, schematic). The model draws the tap units under both of the
kit's MIM models, 2,500 fixed-seed draws each (`make model-mismatch`, model
with the tt block figures). Under the combined model, which signoff
simulates (0.088 % a unit), the rejection has a mean of 45.58 dB, a sigma of
0.30 dB and a 0.1 % point of 44.70 dB. Under the kit's other model (0.54 % a
unit) the mean is 45.64 dB, the sigma 1.89 dB and the 0.1 % point 41.20 dB,
with 40 % of draws under 45 dB and none under 40 dB.

The rows hold at a source of 100 ohm a side. At 1 ohm a side the alias bench
reads 47.49 dB against 45.95 dB at 100 ohm (tt, no mismatch, extracted,
`make alias-1ohm` and `signoff sim --samples 0`, outside CI). The datasheet
gives the model's curve between the two.

The rows of that round also held at the four corner crossings (`doc/crossings.md`, run
on the second cut's schematic with the core's estimated wiring, before the
extraction went into the benches), where one plan figure is missed: the
OTA's gain at +-0.235 V a side falls to 52.9 dB at ff, 1.62 V, 125 C.

The drawn core is described in `doc/int1_core_layout.md`. Its worst branch
couples 0.096 fF from its summing side to other branches' input side,
against 0.5 fF (`make coupling`), and each summing node carries 623 to 624 fF
of wiring, 407 to 409 fF of it to its own integrator output.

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
not built.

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
| `signoff/` | `digsieve.toml` (the modulator: cells, the drawn core's layout, benches, the project's own rows, faults), `int1_core.toml` (the drawn core: DRC, LVS, extraction, settling, its layout fault), the two locked limits files, `pending` |
| `tests/` | `run.py` and the tests of every measurement the project writes; `cases/` their inputs; `faults/` the planted faults (patches that signoff applies to a copy) |
| `doc/` | `datasheet.md` (pins, conditions, results by netlist source, plots), `design-notes.md` (each design failure: what, cause, fix), `design_review.rst` (review findings and their runs), `int1_core_layout.md` (the drawn core), `crossings.md` |

## CI time

`.ci/run` on a clean clone of commit 8fb1fe3, held to two cores of this
machine as a two-core machine would run it (`taskset -c 0,1`, so that
`signoff` and the flow see two cores; `/usr/bin/time` of `.ci/run`), took
2 h 29 min 43 s of wall time and 17,478 s of CPU. It gave the same figures,
to the last digit, as the CI run of commit 02e2195 on all eight cores, which
took 61 min 40 s and 22,099 s of CPU: eight runs side by side cost each run
1.1 to 1.7 times its CPU time with two (`top` 2,008 to 2,232 s against 1,703
to 1,976 s, the model's transistor alias run at tt 617 s against 370 s). Both are above the budget of about
9,500 s, which keeps CI inside 120 minutes on two cores with room: on two
cores CI does not fit its 120 minutes (`ci-cpu-time` in `signoff/pending`,
with its recorded attempts).

Each bench's cost in the two-core run, as the wall time of its run folders
(single-threaded runs, two at a time on two cores, so about their CPU time;
the first `alias` runs shared the two cores with the drawn core's `settle`
runs for their first minutes, which the folder times count), and the model
bench's own CPU figures:

| bench | runs | time a run | sum |
|---|---|---|---|
| `alias`, 3 samples at each of 3 corners, two 34.6 us transients each | 9 | 920 to 1,119 s | 8,880 s |
| `top`, the whole modulator, 72 periods | 3 | 1,703 to 1,976 s | 5,417 s |
| `model`: OTA, settling, taps, its transistor alias run (354 to 370 s), the Verilator build and the model runs | 3 | 548 to 588 s of CPU | 1,698 s |
| `settle` of `signoff/int1_core.toml`, the core as drawn | 3 | 190 to 384 s | 929 s |
| `settle`, three corners and two project rows | 5 | 99 to 134 s | 598 s |
| `flow` (stock OpenROAD flow) | 4 folders | 114 to 123 s | 477 s |
| `fullscale` | 3 | 60 to 80 s | 213 s |
| `kick` | 3 | 62 to 65 s | 189 s |
| `nonov`, `ota`, `loop`, `noise`, `comparator`, `switch`, `cosim_check` | 21 | 1 to 29 s | 205 s |
| `clkgen_tb`, `clkgen_reset` | 2 | 15 s, 0 s | 15 s |
| planted faults: `ota` 5 runs, `switch` 10, `clkgen_tb` 2, the drawn core's extra unit 1 | 18 | 0 to 32 s | 121 s |

The sum of the folder times, 18,742 s, is above the measured 17,478 s of
CPU in all (which also holds the build and the tests), since the first runs
shared the cores. Nine `alias` runs and three `top` runs are three quarters
of it.
