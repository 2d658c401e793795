# Drawn first integrator

The first integrator, `int1_core`, is drawn by one Magic script,
`scripts/int1_core.tcl`, from the kit's device generators. `make layout`
runs it and writes `build/layout/int1_core.gds`. The picture below is made
from that GDS by `make picture`.

![int1_core layout](int1_core_layout.png)

## Floorplan

The tap array sits in the middle. Its 178 units of 5.2 x 5.2 um stand in 12
columns of 16 rows, each column holding one net, inside a ring of dummy
units. Each branch owns a mirrored pair of columns (branch 3 owns two
pairs), so every tap's units are centred on the array's centre in both
directions. Across a row the p and n columns alternate, and the left half is
the right half with p and n exchanged. Dummies inside the columns and in the
ring have both plates on `vss`.

Every unit sees the same surroundings. A metal4 and a metal3 guard strip on
`vss` run between all columns, so a top plate faces only its own column, a
guard, or the dummies above and below it.

The input side is drawn above the array and the summing side below it.
Bottom plates leave each column upwards on metal2, to the input switches and
the shorting switches in two rows (NMOS, then PMOS). Top plates leave each
column downwards on metal5, over the bottom dummies, to the early and
transfer switches and the reset switches. No wire of the summing side runs
above the array, and no wire of the input side runs below it.

Below the summing switches you find Ci1 as two rows of five 26.74 um plates,
then the amplifier (`scripts/ota_layout.tcl`, placed when the file is
present) with a channel to its ports.

Every net of a region runs on one metal3 track of a channel, with vertical
stubs to its pins. The ports are labelled on their tracks at the left edge,
`vdd` and `vss` on the two metal2 risers at the right edge.

## Checks

| check | command | result |
|---|---|---|
| DRC, Magic's full rules and the kit's KLayout deck | `signoff run signoff/int1_core.toml --only drc,lvs,pex` | 0 errors |
| LVS against `cells/int1_core.spice` with `tgate` and `ota` | same run | 321 devices and 42 ports match |
| summing-side coupling | `make coupling` | see below |
| planted fault (a dummy wired into branch 1) | `signoff run signoff/int1_core.toml --only faults` | caught by LVS |
| charge transfer to 0.1 %, worst slot, extracted core | `signoff run signoff/int1_core.toml` (settle bench) | 60.50 ns at tt, 63.46 ns at ss_cold, 58.47 ns at ff_hot, limit 80 ns (with the second cut's bias cell) |

`make coupling` extracts the core with `signoff extract` and runs
`scripts/coupling.py`. For each branch it prints the capacitance from the
branch's top plates and their wires to the other branches' bottom plates,
gross and differential, against 0.5 fF a branch. It also prints the wiring
capacitance of each summing node.

| figure (Magic extraction, capacitance only) | value |
|---|---|
| worst branch, gross coupling to other branches' bottom plates | 0.096 fF (branch 1) |
| summing nodes to any bottom plate | below 0.001 fF |
| `sump` / `sumn` wiring | 445 / 453 fF |
| of which to the own output (edges of Ci1's plates) | 322 fF a side |
| `sump` to `sumn` | 8.5 fF |
| top plate to bottom plate beyond the unit, every unit | 3.02 fF |

The last figure is the same for every unit to within 0.1 %, so it scales all
taps alike and leaves their ratios alone.
