# Drawn first integrator

The first integrator, `int1_core`, is drawn by one Magic script,
`scripts/int1_core.tcl`, from the kit's device generators. It holds the five
input branches, DAC1, Ci1, the reset switches and the amplifier. `make
layout` runs the script and writes `build/layout/int1_core.gds`. The core
measures 249 x 553 um. The picture below is made from that GDS by `make
picture`.

![int1_core layout](int1_core_layout.png)

## Floorplan

Every capacitor of the core is the 5.2 x 5.2 um MIM unit, drawn in two
arrays of 16 columns by 16 rows, each inside a ring of dummy units. Each
column holds one net. Because the taps, DAC1 and Ci1 are built from the same
unit with the same surroundings, their ratios hold at every capacitor
corner, where the kit's model moves each unit's area term alone.

The tap array at the top holds the 178 tap units and DAC1's 50. Each branch
owns a mirrored pair of columns (branch 3 owns two pairs), and DAC1 owns the
two outer pairs, so the units of every branch and of DAC1 are centred on the
array's centre in both directions. Across a row the p and n columns
alternate, and the left half is the right half with p and n exchanged.

Ci1's array below the summing-side switches holds 125 units a side. Its
columns alternate between the p side (`sump` to `outp`) and the n side
(`sumn` to `outn`).

Every unit sees the same surroundings. A metal4 and a metal3 guard strip on
`vss` run between all columns of both arrays, so a top plate faces only its
own column, a guard, or the dummies above and below it. Dummies inside the
columns and in the rings have both plates on `vss`.

In the tap array the input side is drawn above and the summing side below.
Bottom plates leave each column upwards on metal2, to the input, shorting
and reference switches in two rows (NMOS, then PMOS). Top plates leave each
column downwards on metal5, over the bottom dummies, to the early and
transfer switches and the reset switches. No wire of the summing side runs
above the array, and no wire of the input side runs below it.

DAC1's switches sit with the taps' switches. Its REFN precharge switches,
shorting switch and REFP precharge NMOS stand at the ends of the NMOS row
beside DAC1's columns, its gating and gate drivers after the n side. The
two REFP precharge PMOS, 150 um each, sit in n-wells of their own on `refp`
at the start of the PMOS row, left of the array, and the row's `vdd` rail
begins after them. Two 1 um NMOS after DAC1's shorting switch hold its left
plates at `vcm` while it transfers. DAC1's early and
transfer switches stand in the summing-side row beside its columns.

The amplifier (`scripts/ota_layout.tcl`) is placed below Ci1, with a channel
to its ports.

Every net of a region runs on one metal3 track of a channel, with vertical
stubs to its pins. A net with gates in both switch rows has a track in the
channel between the rows and one above the PMOS row, joined by metal2 beyond
the rows' right ends. The ports are labelled on their tracks at the left
edge, `vdd` and `vss` on the two metal2 risers at the right edge. The port
`sdb` has a track and a label only, since DAC1 does not use it.

## Amplifier

The amplifier is drawn as two columns of devices on either side of a
vertical channel of metal3 tracks, one track a net. The west column holds,
from the bottom, the folding sinks, the NMOS cascodes, the input pair, the
PMOS cascodes, the tail beside its reference diode, and two rows of `ib`'s
decoupling. The east column holds the top sources, the bias and replica
devices, `ctlnom`'s decoupling and the CMFB's switches.

| node | decoupling to `vdd` | why |
|---|---|---|
| `ib` | 20 fingers of 20/2 um PMOS gate, 4.9 pF at ss_cold | the tail's gate meets its moving drain |
| `ctlnom` | 8 fingers of 10/2 um PMOS gate, 0.98 pF at ss_cold | about 30 kOhm to `vdd` and 43 fF of wiring, so the bias lines moved it |

Both decouplings are PMOS gates with source, drain and well on `vdd`. Both
nodes sit more than a threshold below `vdd`, so the channel is inverted and
gives about 6 fF/um2 at ss_cold, three times a MIM's.

The CMFB's switches are 3.36 um NMOS and 8 um PMOS, eight times the
minimum. At 1.62 V and -40 C the outputs sit in the switches' dead band, and
the minimum switches left the refresh unsettled on the high output.

The CMFB's capacitors sit over `ib`'s decoupling, on a metal2 plate on
`vdd` that covers them whole. Over the tail, as first drawn, the control
node `ctl` faced the tail's drain `cs`, which moves with the summing nodes.
In the channel, `ctlnom`'s track runs between the `vdd` and `vss` tracks,
away from the phase lines and the refresh capacitors' plates.

| coupling (Magic extraction, capacitance only) | first drawing | now |
|---|---|---|
| `ctl` to `cs` | 2.31 fF | 0 |
| `ctl` to `cm`, `cmb`, `cms`, `cmsb` | 0.46 fF | 0.46 fF |
| `ctl` to `outp` / `outn` | 2.16 / 3.12 fF | 2.16 / 3.11 fF |
| `ctlnom` to `cm`, `cmb`, `cms`, `cmsb` | 0.48 fF | 0.48 fF |
| `ctlnom` to `outp` / `outn` | 0.22 / 0.28 fF | 0.27 / 0.28 fF |
| `ctlnom` to `an` | 1.25 fF | 0.17 fF |
| `ib` to `cm` | 5.62 fF | 5.62 fF |
| `ib` to `outp` / `outn` | 0.52 / 0.43 fF | 0.49 / 0.34 fF |
| `ib` to `cs` | 26.4 fF | 26.4 fF |

`ctl`'s coupling to the outputs is Cc's own plate edge, and `ib`'s to `cs`
is the tail's gate and drain straps. The first column is the extraction of
commit cb68152, the second that of the commit that drew the decoupling.

`ib`'s track still runs beside `cm`'s in the core's channel above the
amplifier. Moved between `vdd` and `vss` there, it lost 1.6 mV of the whole
circuit's least tail margin at ss_cold (91.26 to 89.71 mV, `top`,
extracted) and 7 mV in a copy of `settle` at ss_cold (97.42 to 90.15 mV,
extracted): `cm`'s rise at the
refresh lifts `ib` a little and lowers the tail's and the fixed top
sources' current, against the common-mode rise that the refresh causes.

## Checks

| check | command | result |
|---|---|---|
| DRC, Magic's full rules and the kit's KLayout deck | `signoff run signoff/int1_core.toml` | 0 errors |
| LVS against `cells/int1_core.spice` with `tgate` and `ota` | same run | 643 devices and 51 ports match |
| summing-side coupling | `make coupling` | see below |
| planted fault (a dummy wired into branch 1) | same run | caught by LVS |
| charge transfer to 0.1 %, worst slot, extracted core | same run (settle bench) | 64.81 ns at tt, 68.71 ns at ss_cold, 62.67 ns at ff_hot, limit 80 ns |

The run of this table is `signoff run signoff/int1_core.toml` on commit
4269452, which ended SIGNOFF PASS.

`make coupling` extracts the core with `signoff extract` and runs
`scripts/coupling.py`. For each branch and for DAC1 it prints the
capacitance from the top plates and their wires to the other branches' and
DAC1's bottom plates, gross and differential, against 0.5 fF each. It also
prints the wiring capacitance of each summing node.

| figure (Magic extraction, capacitance only) | value |
|---|---|
| worst source, gross coupling to other sources' bottom plates | 0.096 fF (branch 1) |
| DAC1, gross coupling to the branches' bottom plates | 0.012 fF |
| summing nodes to any bottom plate | below 0.001 fF |
| `sump` / `sumn` wiring | 629 / 630 fF |
| of which to the own output (Ci1's edges and its tracks) | 407 / 409 fF |
| of which to `vss` (Ci1's guards and dummies, the tracks) | 139 / 144 fF |
| `sump` to `sumn` | 23.1 fF |
| top plate to bottom plate beyond the unit, every tap and DAC1 unit | 3.02 fF |
| the same for Ci1, a unit's share of its edge a side | 3.26 fF |

The tap and DAC1 units' edge is the same to within 0.1 %, so it scales the
taps and DAC1 alike and leaves their ratios alone. Ci1's edge is 0.24 fF a
unit larger, about 30 fF a side, which comes from its top-plate tracks
running beside its own output's. It lowers a1 by about 0.4 % at every
corner, since the edge is 5 % of a unit's 60 fF.

All figures come from the extraction of the layout committed with this
file (`make coupling`, Magic extraction). The amplifier's taller channel
added about 6 fF to each summing node's wiring, most of it to `vss`.
