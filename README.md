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

This is the first cut: every block as schematic transistors, working
together at the three corners. The drawn core, the model, the logic's own
benches and the flow are not built yet (`signoff/pending` lists them).

## Block diagram

```
 clk (20 MHz), rst_n --> clkgen (SystemVerilog via d_cosim) --> ph_t1..ph_t5 ph_i2 ph_cmp ph_cm ph_fs ph_rst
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

Every figure below is from the schematic (no layout is drawn yet), from
`signoff run signoff/digsieve.toml` as CI runs it (bench named in each row),
at tt (1.8 V, 27 C, 10 uA), ss_cold (1.62 V, -40 C, 8 uA, caps high) and
ff_hot (1.98 V, 125 C, 12 uA, caps low). Limits are the specification's.

| row (bench) | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| alias rejection at 1.9625 MHz, 3 fixed-seed mismatch samples (`alias`) | >= 40 dB | 44.51 / 46.12 / 46.98 | 45.10 / 46.57 / 47.73 | 44.84 / 46.67 / 48.16 | met on the schematic; extracted core not built |
| alias rejection, stretch (`alias`) | >= 45 dB | 44.51 worst | 45.10 worst | 44.84 worst | missed at tt and ff_hot sample 1 (stretch) |
| charge transfer to 0.1 %, worst slot (`settle`) | <= 80 ns | 51.1 | 50.7 | 50.6 | met on the schematic; extracted core not built |
| same, ss at 125 C, 1.62 V, 8 uA (`settle`, project row, second review case 2) | <= 80 ns | | 53.1 | | met |
| OTA DC gain at VOCM (`ota`, integrator 1's OTA) | >= 60 dB | 69.9 | 69.1 | 70.7 | met |
| OTA gain at +-0.235 V per side (`ota`, review R13) | (plan 66 dB) | 68.8 | 68.1 | 68.8 | |
| phase margin, integration loop, worst slot (`loop`) | >= 55 deg | 86.5 | 86.0 | 85.9 | met |
| phase margin, integrator 2 / CMFB (`loop`) | (shown) | 88.1 / 97.3 | 87.6 / 106.9 | 87.6 / 97.4 | |
| ones density, 0.4 V diff DC, periods 9-72 of 72 (`top`, whole modulator with clkgen through d_cosim) | 0.72..0.78 | 0.734 (47/64) | 0.766 (49/64) | 0.750 (48/64) | met |
| total power from VDD, periods 9-72 (`top`, transient) | <= 1.5 mW at tt | 0.652 mW | 0.463 mW | 0.988 mW | met at tt (the row's only corner) |
| output CM at period 8 from a rail start, v1 / v2 (`top`, review R3) | (shown) | 0.818 / 0.813 V | 0.771 / 0.760 V | 0.909 / 0.900 V | |
| d change to DAC2's transfer end (`top`, review R4) | (plan >= 40 ns) | 50.3 ns | 50.6 ns | 50.1 ns | |
| switch Ron*C, worst over its range (`switch`, project row, review R1) | <= 25 ns | 0.28 | 14.9 | 0.10 | met |
| in-band noise, stretch (`noise`) | <= 100 uV | 195 | 126 | 113 | missed (stretch) |
| SNDR (`model`) | >= 46 dB | | | | model not built |
| model against transistors (`model`) | <= 3 dB | | | | model not built |
| clock generator bench, reset test, flow | | | | | not built |

Other figures from the same run: OTA supply current 207 / 164 / 249 uA for
integrator 1's OTA (k = 2), tail margin 93 / 88 / 381 mV, VCMI 0.562 /
0.289 / 0.594 V, VOCM 0.820 / 0.737 / 0.900 V, CMFB settled from a rail in
4 / 5 / 4 periods (`ota`). The alias bench prints each tap's complex share:
at tt, sample 1 (the worst), the in-band shares are 0.517, -0.645, 1.248, -0.644, 0.522
(ideal 0.52, -0.64, 1.24, -0.64, 0.52).

## Set-up and use

Two commands, from the project's root, on a machine with the tools below:

    make top     # the main job: the whole modulator as transistors at the typical corner
    make test    # the tests: builds everything, runs `signoff run` on each configuration, prints signoff/pending

`make test` is what CI (`.ci/run`) calls. `make sim BENCH=settle
CORNER=ss_cold` runs one bench at one corner.

**signoff** is a tool this project needs: the machine's tested sign-off
command (`signoff help`). It simulates the benches at the corners of the
locked limits (`signoff/digsieve.limits.toml`, an exact copy of the
specification's lock) and judges each figure. Its last line is the verdict;
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means all that failed is
on `signoff/pending`, the project's one list of what is not met or not built.

Other tools used where they lie: ngspice 45 (with XSPICE d_cosim and its
vlnggen script), Verilator, g++, make, python3 (standard library only), the
sky130A kit under `$PDK_ROOT`.

## Layout of the repository

| path | what |
|---|---|
| `cells/` | one block a file: `tgate`, `tgwell` (TG with its PMOS well on one terminal), `nonov`, `bias`, `ota`, `int1_core` (written by `scripts/gen_int1_core.py`), `dac`, `int2`, `comparator`, `clkgen_cosim`, `digsieve` (top) |
| `rtl/` | `clkgen.sv` (the ten-phase clock generator), `clkgen_cosim.sv` (its d_cosim wrapper) |
| `benches/` | plain ngspice decks, one a bench, and the post scripts that fit their output |
| `signoff/` | `digsieve.toml` (cells, benches, the project's own rows, faults), `digsieve.limits.toml` (locked), `pending` |
| `tests/faults/` | planted faults (patches that signoff applies to a copy) |
| `doc/` | `design-notes.md` (each design failure: what, cause, fix), `design_review.rst` (review findings and their runs), `int1_core_layout.md` (the drawn core) |

## CI time

`.ci/run` on a clean clone, 8 cores (this machine): about 23 minutes in all;
`signoff run` took 1,312 s (spec check), the benches below run eight at a time.
Wall seconds of each bench run (from its run folder), and seconds per
simulated 500 ns period for the long transients:

| bench | runs | wall time per run | per simulated period |
|---|---|---|---|
| `top` (72 periods, d_cosim, ~850 MOSFETs) | 3 corners | 772-891 s | 11-12 s |
| `alias` (2 x 68 periods) | 3 corners x 3 samples | 334-432 s | 2.5-3.2 s |
| `settle` (4.6 us) | 3 corners + the 125 C case | 57-68 s | |
| `ota` | 3 | 6-7 s | |
| `loop` | 3 | 3-4 s | |
| `noise` | 3 | 2 s | |
| `switch` | 3, and again for each planted fault | 0-1 s | |

The nonov drivers are more than half of `top`'s devices. On a machine of two
cores the same work takes about (9 x 400 + 3 x 870 + 300) / 2 s, near 55
minutes: over the 30-minute aim, inside CI's limit.
