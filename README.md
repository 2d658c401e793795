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

This is the second cut. The first integrator, `int1_core`, is drawn in
Magic and signed off on its extraction (DRC, LVS and settling), and the
modulator's benches simulate that extraction, with each transistor's
fingers merged into one instance. A real-number SystemVerilog model takes
its taps, OTA gain and settling from block simulations at each corner. The
clock generator has its own self-checking testbench around that model, a
reset test, and a run through the stock OpenROAD flow on sky130_fd_sc_hd.
The datasheet is `doc/datasheet.md`.

## Block diagram

```
 clk (20 MHz), rst_n --> clkgen (SystemVerilog via d_cosim) --> ph_t1..ph_t5 ph_d1 ph_i2 ph_cmp ph_cm ph_fs ph_rst
                                                                  |  nonov drivers: one per branch, DAC1,
                                                                  v  integrator 2 and the CMFB
 inp, inn                 int1_core                             int2
 --100 ohm-->  five branches 13 -16 31 -16 13 Cu  --+
               (sampled T/5 apart)                   v
                                       sum1 --> [OTA k=2 | Ci1 125 Cu] --v1--> [Cs2 10 Cu | OTA k=1 | Ci2 16 Cu] --v2--+
                                         ^                                                   ^                          |
                         DAC1 25 Cu -----+                                   DAC2 4 Cu ------+                          v
                         (refp, refn)                                        (refp, refn)           comparator (StrongARM,
                               ^                                                   ^                SR latch) at ph_cmp
                               +------------------------- d ----------------------+--------------------+--> dout, fs
 ibias --> bias --> OTA currents, VCMI (summing-node CM), VOCM (output CM)
```

Loop (architecture section 2): v1 += 0.2 (u - d), v2 += 0.625 v1 - 0.25 d,
d = sign(v2); NTF (1 - z^-1)^2.


## Results

You find three sources side by side below. The first cut is the schematic
of the previous round, with no junction areas and no wire loads. The second
cut's schematic carries junction areas on every MOSFET and estimated wire
loads (figures from `signoff sim` of each bench). The extracted column runs
the same benches with the drawn core's capacitance-only extraction in place
of its schematic (`signoff extract`, fingers merged by `make merged`), from
the CI run of commit bd7ec27; the benches that do not hold the core have no
figure there. Each cell gives tt /
ss_cold / ff_hot: tt is 1.8 V, 27 C, 10 uA; ss_cold 1.62 V, -40 C, 8 uA,
caps high; ff_hot 1.98 V, 125 C, 12 uA, caps low. Limits are the
specification's.

| row (bench) | limit | first cut, schematic | second cut, schematic | extracted core | status |
|---|---|---|---|---|---|
| alias rejection at 1.9625 MHz, 3 fixed-seed mismatch samples a corner, worst (`alias`) | >= 40 dB | 44.51 / 45.10 / 44.84 | 45.30 / 45.16 / 46.05 | 45.48 / 45.27 / 46.37 | met |
| the same, stretch | >= 45 dB | missed at tt and ff_hot | met: 45.30 / 45.16 / 46.05 | met: 45.48 / 45.27 / 46.37 | met |
| charge transfer to 0.1 %, worst slot (`settle`) | <= 80 ns | 51.1 / 50.7 / 50.6 | 50.93 / 40.96 / 51.25 | 60.50 / 63.46 / 58.47 | met |
| the same at ss, 1.62 V, 8 uA, 125 C (`settle`, project row) | <= 80 ns | 53.1 | 50.50 | 65.59 | met |
| the same at ss_cold, input common mode VCM -0.15 / +0.15 V (`settle`, project row, C6) | <= 80 ns | | 42.51 / 41.69 | 63.46 / not run | met |
| OTA DC gain at VOCM (`ota`) | >= 60 dB | 69.9 / 69.1 / 70.7 | 69.91 / 69.04 / 70.72 | | met |
| OTA tail margin (`ota`, project row; ss_cold also at input CM +0.15 V) | >= 80 mV | 93 / 88 / 381 | 91.3 / 83.3 / 380; 83.2 | | met |
| phase margin, integration loop, worst slot (`loop`) | >= 55 deg | 86.5 / 86.0 / 85.9 | 83.7 / 83.1 / 82.8 | | met |
| phase margin, integrator 2 (`loop`) | >= 55 deg | 88.1 / 87.6 / 87.6 | 88.0 / 87.4 / 87.7 | | met |
| phase margin, CMFB (`loop`) | >= 45 deg | 97.3 / 106.9 / 97.4 | 108 / 94.3 / 107 | | met |
| CMFB start-up from a rail (`ota`) | <= 8 periods | 4 / 5 / 4 | 4 / 6 / 4 | | met |
| ones density, 0.4 V diff DC, periods 9-72 (`top`) | 0.72..0.78 | 0.734 / 0.766 / 0.750 | 0.734 / 0.734 / 0.734 | 0.766 / 0.750 / 0.766 | met |
| total power, periods 9-72 (`top`) | <= 1.5 mW at tt | 0.652 | 1.029 (1.551 at ff_hot, where no row applies) | 1.032 (0.735 / 1.555 at ss_cold / ff_hot) | met |
| in-band noise, stretch (`noise`, estimate from .noise) | <= 100 uV | 195 / 126 / 113 | 91.3 / 72.4 / 88.1 | | met |
| switch Ron*C, worst (`switch`, project row) | <= 25 ns | 0.28 / 14.9 / 0.10 | 0.272 / 14.2 / 0.122 | | met |
| switch off, decades over its on resistance, worst (`switch`, project row, C4) | >= 3 | | 5.99 / 4.48 / 4.88 | | met |
| nonov gaps, smallest / largest copy (`nonov`, project rows) | >= 2 ns | | 2.59 / 3.29 / 2.39 (k = 1) | | met |
| comparator errors and decision time (`comparator`, project rows) | 0, <= 20 ns | | 0 and 1.2 / 2.25 / 0.91 ns | | met |
| kickback left on integrator 2 (`kick`, project row) | <= 100 uV | | 1.8 to 2.6 uV | | met |
| clock generator phases through d_cosim (`cosim_check`, project row) | <= 1 ns | | 1e-12 ns | | met |
| SNDR, model against transistors, clock generator bench, reset test, flow | | | | | not built |

The second cut's schematic figures come from `signoff sim` of each bench with
the cells as committed; the alias figures at tt and ss_cold were fitted again
with the committed fit, which takes the tone's third harmonic as its own
term. In the extracted column, `signoff/digsieve.toml` simulates the core's
extraction with merged fingers, and `signoff run signoff/int1_core.toml`
judges the drawn core itself in the same CI run: SIGNOFF PASS, DRC and LVS
clean, settling on its extraction as drawn 60.50 / 63.46 / 58.47 ns, the
same as on the merged one, and the planted layout fault caught. On the
merged extraction at tt without mismatch, `alias` reads 45.43 dB, and on the
schematic with its estimated wiring 45.46 dB (`signoff sim`, outside CI).

Other figures: integrator 1's OTA draws 378 / 299 / 454 uA (k = 4), VCMI is
0.563 / 0.294 / 0.595 V, the bias mirrors deliver 0.999 / 0.982 / 1.010 of
IBIAS (`ota`).

Mismatch record (`make mismatch`, tt, outside CI, with the nonov drivers
of this cut): alias rejection over 30 fixed-seed samples on the merged
extraction has a mean of 45.78 dB, a sigma of 0.37 dB and a worst of
45.11 dB, none under 45 dB (architecture section 5 planned 42.2 dB at the
0.1 % point, at 0.54 % a unit; the kit's model gives the 5.2 um unit
0.090 %). The comparator's offset
sigma is 3.88 mV over 20 seeds (`cmp_offset`, schematic).

Every row also holds at the four corner crossings (`doc/crossings.md`, run
on the second cut's schematic with the core's estimated wiring, before the
extraction went into the benches), where one plan figure is missed: the
OTA's gain at +-0.235 V a side falls to 52.9 dB at ff, 1.62 V, 125 C.

The drawn core is described in `doc/int1_core_layout.md`. Its worst branch
couples 0.096 fF from its summing side to other branches' input side,
against 0.5 fF (`make coupling`), and each summing node carries about 450 fF
of wiring, most of it the edges of Ci1's plates.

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
netlist of the second-cut schematic column), `make picture` renders
`doc/int1_core_layout.png`. Two records run outside CI: `make crossings`
writes `doc/crossings.md`, and `make mismatch` runs the alias bench on 30
and the comparator on 20 fixed-seed mismatch samples.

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

`.ci/run` on clean clones (this machine, 8 cores; `/usr/bin/time` of
`.ci/run`), every figure the same in the four runs:

| commit | wall time | CPU time in all |
|---|---|---|
| bd7ec27 | 27 min 0 s | 8,408 s (2.3 hours) |
| 43afecb | 26 min 44 s | 8,411 s |
| feab15d | 36 min 28 s | 11,072 s (3.1 hours) |
| cb70080 | 37 min 52 s | 11,563 s (3.2 hours) |

The first two fit the 3 hours of CPU that a machine of two cores can give in
CI's 120 minutes; the last two, with the same runs, took each run about a
third longer and end above it. The last one started on an idle machine, so
the machine itself ran slower then; the budget is not held on every run
(`ci-cpu-time` in `signoff/pending`). Each bench's cost in the run of bd7ec27, as wall time a run
with up to eight side by side:

| run | runs | time a run |
|---|---|---|
| `alias`, merged extraction, 3 samples at each of 3 corners | 9 | 415 to 601 s |
| `top`, the whole modulator, merged extraction | 3 | 877 to 1,006 s |
| `settle`, merged extraction, three corners and two project rows | 5 | 77 to 91 s |
| `signoff run signoff/int1_core.toml`: DRC, LVS, extraction, 3 settle runs on the extraction as drawn, the layout fault | 1 | spec check 253 s, the rest 35 s |
| `ota`, `loop`, `noise`, `switch`, `nonov`, `comparator`, `kick`, `cosim_check` | 25 | short; all runs of `signoff/digsieve.toml` took 1,600 s of wall time in all |

What was done about the cost: the extraction's 489 MOSFET fingers are merged
into 104 instances (`make merged`). One `alias` run at tt on the merged
extraction took 453 s of CPU and one on the schematic with estimated wiring
496 s (`signoff sim`, one thread, with five or six other runs beside each);
one on the extraction as drawn took 2,215 s in the previous round, with two
beside it. The nonov drivers, 58 MOSFETs each, are now the
largest share of the devices in `alias` and `top`, and the next lever.
