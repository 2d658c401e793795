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
            ph_t1..ph_t5 (5 x nonov)      ph_t1 (nonov)        ph_i2 (nonov)
                 |                             |                    |
 inp --100R--+---v------------------+          v                    v
 inn --100R--+-> five branches       |     +-------+          +-----------+        +------------+
               13 -16 31 -16 13 Cu   |     | DAC1  |          | int2      |  v2    | comparator |--> d --> dout
               (int1_core)           +---->| 25 Cu |---> v1 ->| Cs2 10 Cu |------->| StrongARM  |
               Ci1 125 Cu, OTA (k=2) | sum |       |          | Ci2 16 Cu |        | + SR latch |
                                     |     +-------+          | DAC2 4 Cu |        +------------+
                                     |                        | OTA (k=1) |           ^ ph_cmp
                                     |                        +-----------+
 clk 20 MHz, rst_n --> clkgen (SystemVerilog, d_cosim) --> ph_t1..5, ph_i2, ph_cmp, ph_cm, ph_fs, ph_rst
 ibias --> bias --> OTA currents, VCMI (summing-node CM), VOCM (output CM)       refp/refn/vcm from the bench
```

Loop (architecture section 2): v1 += 0.2 (u - d), v2 += 0.625 v1 - 0.25 d,
d = sign(v2); NTF (1 - z^-1)^2.

## Results

Every figure below is from the schematic (no layout is drawn yet), from the
bench and corner named, run with `signoff sim signoff/digsieve.toml BENCH
--corner C` on this commit's cells. The limits are the specification's
(binding unless marked).

RESULTS_TABLE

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
| `cells/` | one block a file: `tgate`, `nonov`, `bias`, `ota`, `int1_core` (written by `scripts/gen_int1_core.py`), `dac`, `int2`, `comparator`, `clkgen_cosim`, `digsieve` (top) |
| `rtl/` | `clkgen.sv` (the ten-phase clock generator), `clkgen_cosim.sv` (its d_cosim wrapper) |
| `benches/` | plain ngspice decks, one a bench, and the post scripts that fit their output |
| `signoff/` | `digsieve.toml` (cells, benches, the project's own rows, faults), `digsieve.limits.toml` (locked), `pending` |
| `tests/faults/` | planted faults (patches that signoff applies to a copy) |
| `docs/` | `design-notes.md` (each design failure: what, cause, fix), `design-review.md` (review findings and their runs) |

## CI time

CI_TABLE
