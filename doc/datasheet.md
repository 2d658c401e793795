# digsieve datasheet

Digsieve is a second-order, fully differential, single-bit switched-capacitor
delta-sigma modulator for SKY130. It runs at fs = 2 MHz with an oversampling
ratio of 24, which gives a 41.7 kHz signal band. Its input sampling
capacitor is split into five branches of 13, 16, 31, 16 and 13 unit
capacitors that sample T/5 apart, with branches 2 and 4 cross-coupled. The
signal transfer function therefore carries the five-tap FIR 0.52, -0.64,
1.24, -0.64, 0.52, which notches the band around fs. A tone at 1.9625 MHz,
which would fold onto 37.5 kHz, is rejected by at least 40 dB, so you can
drop most of the external anti-aliasing filter in front of the modulator.

## Operation

You supply a 20 MHz clock on `clk`, the two references and the common mode
on `refp`, `refn` and `vcm`, and a 10 uA bias current into `ibias`. A
ten-phase clock generator divides `clk` by ten into one modulator period of
500 ns. Each branch samples the input at the rise of its own phase, holds
its charge for the 100 ns transfer into the first integrator, and tracks the
input for the rest of the period.

The modulator delivers one bit a period on `dout`. `fs` is the frame clock
at 2 MHz, and `dout` is valid at its rising edge. A one means that the
differential input `inp - inn` was above the feedback level. For a DC input
the density of ones is (1 + Vin / 0.8 V) / 2, so 0.75 at +0.4 V.

Pull `rst_n` low to reset. The clock generator holds every phase at its
reset value while `rst_n` is low. After `rst_n` rises, it runs every phase
and keeps both integrators shorted for four whole periods, so that the
common-mode feedback settles before the first conversion. Discard the bits
of these four periods.

Full scale is +-0.8 V differential, set by `refp - refn`. The offset is not
trimmed and not specified.

## Pins

| pin | type | direction | min | typ | max | unit | notes |
|---|---|---|---|---|---|---|---|
| `inp`, `inn` | analog | input | 0.05 | 0.45 | 0.85 | V | differential full scale +-0.8 V; source impedance up to 100 ohm a side |
| `refp` | analog | input | | 0.85 | | V | positive reference, supplied by the system |
| `refn` | analog | input | | 0.05 | | V | negative reference |
| `vcm` | analog | input | | 0.45 | | V | input common mode |
| `ibias` | analog | input | 8 | 10 | 12 | uA | current into the pin; it sinks to `vss` through a diode |
| `clk` | digital | input | | 20 | | MHz | master clock, CMOS levels, threshold `vdd`/2 |
| `rst_n` | digital | input | | | | | asynchronous reset, active low |
| `dout` | digital | output | | | | | one bit a period, valid at the rise of `fs`, drives 100 fF |
| `fs` | digital | output | | 2 | | MHz | frame clock |
| `vdd` | supply | | 1.62 | 1.8 | 1.98 | V | |
| `vss` | supply | | | 0 | | V | |

## Operating conditions

| condition | min | typ | max | unit |
|---|---|---|---|---|
| supply `vdd` | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 125 | C |
| bias current into `ibias` | 8 | 10 | 12 | uA |
| input common mode, (`inp` + `inn`)/2 | VCM - 0.15 | VCM | VCM + 0.15 | V |
| source impedance, each side | 0 | | 100 | ohm |
| clock frequency | | 20 | | MHz |

The signoff corners cover these ranges. `tt` is 1.8 V, 27 C and 10 uA.
`ss_cold` is the slow process at 1.62 V, -40 C, 8 uA and high capacitors.
`ff_hot` is the fast process at 1.98 V, 125 C, 12 uA and low capacitors. Two
project rows add the slow process at 125 C and the input common mode at
VCM - 0.15 V and VCM + 0.15 V.

## Results

RESULTS

### Mismatch

| figure | samples | mean | sigma | worst | run |
|---|---|---|---|---|---|
| alias rejection at 1.9625 MHz | 30 | 45.78 dB | 0.37 dB | 45.11 dB | `alias`, tt, extracted core, `make mismatch` |
| comparator input offset | 20 | -0.50 mV | 3.88 mV | | `cmp_offset`, tt, schematic, `make mismatch` |

The seeds are fixed, 1 to 30 and 1 to 20. The kit's model draws each MIM
unit with a sigma of 0.090 % for the 5.2 um unit. None of the 30 samples
falls under 45 dB.

## Plots

Each plot names its run. `make plots` draws the settling and mismatch plots
from the last `signoff run` and `make mismatch`, and `make model-records`
draws the model's plots (model/model.mk).

![alias rejection across the alias band](plots/alias_band.png)

Alias rejection across the alias band, fs +- 41.7 kHz. The model runs with
the block figures of the model bench at tt, against the ideal taps' curve
and the transistor points of the model bench's runs on the extracted core.

![output spectrum](plots/spectrum.png)

Output spectrum of the model at tt with the -6 dBFS tone at 10.1 kHz and
the -20 dBFS tone at 1.9625 MHz, which folds to 37.5 kHz.

![settling](plots/settle.png)

Differential output of integrator 1 while each branch transfers a
full-scale step in turn, the window held 400 ns (`settle`, tt, extracted
core).

![alias rejection over mismatch samples](plots/mismatch_alias.png)

Alias rejection at 1.9625 MHz over fixed-seed mismatch samples of the tap
array (`alias`, tt, extracted core, `make mismatch`).

## Layout

The first integrator, `int1_core`, is drawn in Magic. Its tap array stands in
a common-centroid grid inside a ring of dummies, with the input side above
the array and the summing side below it. The drawn core is described in
[the layout notes](int1_core_layout.md).

![int1_core layout](int1_core_layout.png)
